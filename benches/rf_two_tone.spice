* Two-tone RF test source: two EMFs in series behind the rf_drive generator's 50 Ohm and shunt inductor

* dbm is the power available from the generator in each tone
.subckt rf_two_tone pin params: dbm=-40 f1=5.23e9 f2=5.24e9 lshunt=6n
.param emf_peak = {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vemf1 emf between dc 0 sin(0 {emf_peak} {f1})
vemf2 between 0 dc 0 sin(0 {emf_peak} {f2})
rsource emf pin 50
lshunt pin shunt {lshunt}
rshunt shunt 0 {2*3.14159265*5.2e9*lshunt/10}
.ends rf_two_tone
