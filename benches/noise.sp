Impari noise bench: DSB noise figure at 5.22 GHz to 20 MHz, an estimate from .noise with the LO frozen

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* figure is composed from three parts, all from this deck:
*   RF stage. .noise at 5.22 GHz at the core output with the LO frozen fully switched (45 degrees,
*   both quads at A/sqrt(2)). The micromixer's noise current and the signal current share one path
*   into the switches, so F_rf is (source + micromixer + shunt inductor loss) / source there.
*   IF side. .noise at 20 MHz at if_p - if_n with the LO frozen at 32 phases of one LO period.
*   For white sources the time-averaged output noise of a switched circuit is the mean of its
*   frozen-phase densities, so every device but the source and the RF stage is averaged.
*   Gain. G_v = |V_if(20 MHz)| / |V_emf(5.22 GHz)| from a transient with both tones on, which also
*   gives the LO amplitude at the quad bases that the frozen phases reproduce.
* noise_post.py then forms F_dsb = F_rf + N_if / (2 G_v^2 4 k T Rs), both sidebands counted.
* Bench elements (the IF load and the LO generator) are left out of the noise.

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

* supply, and the receiver's reference current
vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive dbm=-40
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

* next stage of the receiver
rload if_p if_n 2k
cload if_p if_n 1p

* LO freeze. Both generators give 0 V at DC, so the quad bases are set by these currents through
* the 3 kOhm bias resistors. They are ideal and noiseless and load nothing at AC.
ii_ip 0 xdut.lo_i_p dc 0
ii_in 0 xdut.lo_i_n dc 0
ii_qp 0 xdut.lo_q_p dc 0
ii_qn 0 xdut.lo_q_n dc 0

.options method=gear reltol=1e-4

.control
set filetype=binary
set appendwrite

* conversion gain and LO amplitude, both tones on
save v(if_p) v(if_n) v(xrf.emf) v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
* 4 ps steps, as in the mixer bench
tran 4p 120n 0 4p
write noise_tran.raw
let lo_i = v(xdut.lo_i_p) - v(xdut.lo_i_n)
let lo_q = v(xdut.lo_q_p) - v(xdut.lo_q_n)
meas tran lo_i_pp pp lo_i from=20n to=120n
meas tran lo_q_pp pp lo_q from=20n to=120n
set lo_i_pp = "$&lo_i_pp"
set lo_q_pp = "$&lo_q_pp"
save all

* resistance from an injected current to the differential base voltage
alter ii_ip dc = 50u
alter ii_in dc = -50u
alter ii_qp dc = 50u
alter ii_qn dc = -50u
op
let r_i = (v(xdut.lo_i_p) - v(xdut.lo_i_n)) / 100u
let r_q = (v(xdut.lo_q_p) - v(xdut.lo_q_n)) / 100u
set r_i = "$&r_i"
set r_q = "$&r_q"

* RF stage, LO frozen at 45 degrees
let cur_i = $lo_i_pp / 2 * 0.7071067812 / (2 * $r_i)
let cur_q = $lo_q_pp / 2 * 0.7071067812 / (2 * $r_q)
alter ii_ip dc = cur_i
alter ii_in dc = -cur_i
alter ii_qp dc = cur_q
alter ii_qn dc = -cur_q
noise v(xdut.core_p,xdut.core_n) v.xrf.vemf lin 1 5.22e9 5.22e9 1
write noise_rf.raw

* IF side, LO frozen at 32 phases of one period
set phase = 0
repeat 32
  let theta = 2 * pi * $phase / 32
  let cur_i = $lo_i_pp / 2 * cos(theta) / (2 * $r_i)
  let cur_q = $lo_q_pp / 2 * sin(theta) / (2 * $r_q)
  alter ii_ip dc = cur_i
  alter ii_in dc = -cur_i
  alter ii_qp dc = cur_q
  alter ii_qn dc = -cur_q
  op
  write noise_phase.raw v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
  noise v(if_p,if_n) v.xrf.vemf lin 1 20e6 20e6 1
  write noise_if.raw
  let next = $phase + 1
  set phase = "$&next"
end

echo "note: noise is an estimate from .noise with the LO frozen, ngspice has no periodic noise analysis"
.endc

.end
