* RF test source: 50 Ohm generator with the off-chip shunt inductor at the pin

* The inductor is the one lumped part the specification allows off the core, with a Q of 10 at 5.2 GHz,
* so its loss is a series resistor of w L / 10. The generator's EMF is kept on node emf for the post scripts.
.subckt rf_drive pin params: dbm=-40 freq=5.22e9 on=1 acmag=0 lshunt=6n
.param emf_peak = {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vemf emf 0 dc 0 ac {acmag} sin(0 {on*emf_peak} {freq})
rsource emf pin 50
lshunt pin shunt {lshunt}
rshunt shunt 0 {2*3.14159265*5.2e9*lshunt/10}
.ends rf_drive
