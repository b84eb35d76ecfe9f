* Test LO: 50 Ohm generator and lattice balun to a 100 Ohm differential port

* on=0 turns the generator off and leaves exactly 0 V at lo_p and lo_n, AC and DC,
* with the balun still in circuit; dbm is the power available from the 50 Ohm generator
.subckt lo_drive lo_p lo_n params: dbm=0 freq=2.6e9 on=1

* balun for 50 Ohm to 100 Ohm, Z = sqrt(50*100)
.param zbalun = {sqrt(50*100)}
.param omega = {2*3.141592653589793*freq}
.param lbalun = {zbalun/omega}
.param cbalun = {1/(omega*zbalun)}

* generator emf, raised-cosine start over 5 ns so the balun and the filter settle well before 20 ns
.param vemf = {on*sqrt(8*50*1e-3*pow(10, dbm/10))}
.param tstart = 5n
bgen emf 0 v = {vemf} * sin({omega}*time) * (time < {tstart} ? 0.5*(1 - cos(3.141592653589793*time/{tstart})) : 1)
rgen emf src 50

* lattice balun
lbalun_p src lo_p {lbalun}
cbalun_n src lo_n {cbalun}
cbalun_p lo_p 0 {cbalun}
lbalun_n lo_n 0 {lbalun}
.ends lo_drive
