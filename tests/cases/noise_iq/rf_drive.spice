* Stand-in RF generator: as benches/rf_drive.spice, with a 500 Ohm shunt loss, a tenth of the source's noise at the pin
.subckt rf_drive pin params: dbm=-40 freq=5.22e9 on=1 acmag=0
.param emf_peak = {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vemf emf 0 dc 0 ac {acmag} sin(0 {on*emf_peak} {freq})
rsource emf pin 50
rshunt pin 0 500
.ends rf_drive
