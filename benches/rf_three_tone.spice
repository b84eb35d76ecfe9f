* Three-tone RF test source: a two-tone pair and a third tone in series behind the rf_drive generator's 50 Ohm and shunt inductor

* dbm is the power available from the generator in each tone of the pair, dbm3 in the third
.subckt rf_three_tone pin params: dbm=-30 f1=5.23e9 f2=5.25e9 dbm3=-30 f3=2.64e9 lshunt=6n
.param emf_peak = {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
.param emf3_peak = {2*sqrt(2*50*1e-3*pwr(10, dbm3/10))}
vemf1 emf first dc 0 sin(0 {emf_peak} {f1})
vemf2 first second dc 0 sin(0 {emf_peak} {f2})
vemf3 second 0 dc 0 sin(0 {emf3_peak} {f3})
rsource emf pin 50
lshunt pin shunt {lshunt}
rshunt shunt 0 {2*3.14159265*5.2e9*lshunt/10}
.ends rf_three_tone
