Impari I/Q pair noise bench: DSB noise figure of each channel at 5.22 GHz to 20 MHz, an estimate from .noise with the LO frozen

* The method is the single mixer's (benches/noise.sp), run once for each channel. The pair's quads
* are not driven at 0 and 90 degrees, so each quad's base LO is read as a cos wt + b sin wt, and every
* frozen state puts quad k at a_k cos theta + b_k sin theta, one LO phase theta for all four quads.

.include spice/core_iq.spice
.include spice/impari_iq.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive dbm=-40
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vdd 0 impari_iq

rload_i if_i_p if_i_n 2k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 2k
cload_q if_q_p if_q_n 1p

* LO freeze, named and poled as in benches/iq/lo_hold.spice but off for the transient. A positive
* value pushes current into the p line and draws it from the n line. Both generators give 0 V at DC,
* so the base lines then sit on their 3 kOhm bias resistors.
iibp 0 xdut.lo_ib_p dc 0
iibn xdut.lo_ib_n 0 dc 0
iitp 0 xdut.lo_it_p dc 0
iitn xdut.lo_it_n 0 dc 0
iqbp 0 xdut.lo_qb_p dc 0
iqbn xdut.lo_qb_n 0 dc 0
iqtp 0 xdut.lo_qt_p dc 0
iqtn xdut.lo_qt_n 0 dc 0

.options method=gear reltol=1e-4

.control
set filetype=binary
set appendwrite

* conversion gain and LO, both tones on
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xrf.emf)
save v(xdut.lo_ib_p) v(xdut.lo_ib_n) v(xdut.lo_it_p) v(xdut.lo_it_n)
save v(xdut.lo_qb_p) v(xdut.lo_qb_n) v(xdut.lo_qt_p) v(xdut.lo_qt_n)
tran 4p 120n 0 4p
write noise_tran.raw

* base LO of each quad as a cos wt + b sin wt, over the window's 260 whole LO periods
let wt = 2 * pi * 2.6e9 * time
let lo_ib = v(xdut.lo_ib_p) - v(xdut.lo_ib_n)
let lo_it = v(xdut.lo_it_p) - v(xdut.lo_it_n)
let lo_qb = v(xdut.lo_qb_p) - v(xdut.lo_qb_n)
let lo_qt = v(xdut.lo_qt_p) - v(xdut.lo_qt_n)
let ib_cos = lo_ib * cos(wt)
let ib_sin = lo_ib * sin(wt)
let it_cos = lo_it * cos(wt)
let it_sin = lo_it * sin(wt)
let qb_cos = lo_qb * cos(wt)
let qb_sin = lo_qb * sin(wt)
let qt_cos = lo_qt * cos(wt)
let qt_sin = lo_qt * sin(wt)
meas tran lo_ib_cos integ ib_cos from=20n to=120n
meas tran lo_ib_sin integ ib_sin from=20n to=120n
meas tran lo_it_cos integ it_cos from=20n to=120n
meas tran lo_it_sin integ it_sin from=20n to=120n
meas tran lo_qb_cos integ qb_cos from=20n to=120n
meas tran lo_qb_sin integ qb_sin from=20n to=120n
meas tran lo_qt_cos integ qt_cos from=20n to=120n
meas tran lo_qt_sin integ qt_sin from=20n to=120n
let ib_a = lo_ib_cos / 50n
let ib_b = lo_ib_sin / 50n
let it_a = lo_it_cos / 50n
let it_b = lo_it_sin / 50n
let qb_a = lo_qb_cos / 50n
let qb_b = lo_qb_sin / 50n
let qt_a = lo_qt_cos / 50n
let qt_b = lo_qt_sin / 50n

* RF states, theta midway between the channel's quads (sum of their unit phasors)
let ib_amp = sqrt(ib_a * ib_a + ib_b * ib_b)
let it_amp = sqrt(it_a * it_a + it_b * it_b)
let qb_amp = sqrt(qb_a * qb_a + qb_b * qb_b)
let qt_amp = sqrt(qt_a * qt_a + qt_b * qt_b)
let i_cos = ib_a / ib_amp + it_a / it_amp
let i_sin = ib_b / ib_amp + it_b / it_amp
let i_norm = sqrt(i_cos * i_cos + i_sin * i_sin)
let q_cos = qb_a / qb_amp + qt_a / qt_amp
let q_sin = qb_b / qb_amp + qt_b / qt_amp
let q_norm = sqrt(q_cos * q_cos + q_sin * q_sin)
set ib_a = "$&ib_a"
set ib_b = "$&ib_b"
set it_a = "$&it_a"
set it_b = "$&it_b"
set qb_a = "$&qb_a"
set qb_b = "$&qb_b"
set qt_a = "$&qt_a"
set qt_b = "$&qt_b"
let i_cos = i_cos / i_norm
let i_sin = i_sin / i_norm
let q_cos = q_cos / q_norm
let q_sin = q_sin / q_norm
set i_cos = "$&i_cos"
set i_sin = "$&i_sin"
set q_cos = "$&q_cos"
set q_sin = "$&q_sin"
save all

* resistance from an injected current pair to the differential base voltage
alter iibp dc = 50u
alter iibn dc = 50u
alter iitp dc = 50u
alter iitn dc = 50u
alter iqbp dc = 50u
alter iqbn dc = 50u
alter iqtp dc = 50u
alter iqtn dc = 50u
op
let r_ib = (v(xdut.lo_ib_p) - v(xdut.lo_ib_n)) / 100u
let r_it = (v(xdut.lo_it_p) - v(xdut.lo_it_n)) / 100u
let r_qb = (v(xdut.lo_qb_p) - v(xdut.lo_qb_n)) / 100u
let r_qt = (v(xdut.lo_qt_p) - v(xdut.lo_qt_n)) / 100u
set r_ib = "$&r_ib"
set r_it = "$&r_it"
set r_qb = "$&r_qb"
set r_qt = "$&r_qt"

* states 0 and 1 are the RF states of channels I and Q, then 32 LO phases for the IF side
set state = 0
repeat 34
  if $state = 0
    let lo_cos = $i_cos
    let lo_sin = $i_sin
  end
  if $state = 1
    let lo_cos = $q_cos
    let lo_sin = $q_sin
  end
  if $state > 1
    let theta = 2 * pi * ($state - 2) / 32
    let lo_cos = cos(theta)
    let lo_sin = sin(theta)
  end
  let cur_ib = ($ib_a * lo_cos + $ib_b * lo_sin) / (2 * $r_ib)
  let cur_it = ($it_a * lo_cos + $it_b * lo_sin) / (2 * $r_it)
  let cur_qb = ($qb_a * lo_cos + $qb_b * lo_sin) / (2 * $r_qb)
  let cur_qt = ($qt_a * lo_cos + $qt_b * lo_sin) / (2 * $r_qt)
  alter iibp dc = cur_ib
  alter iibn dc = cur_ib
  alter iitp dc = cur_it
  alter iitn dc = cur_it
  alter iqbp dc = cur_qb
  alter iqbn dc = cur_qb
  alter iqtp dc = cur_qt
  alter iqtn dc = cur_qt
  op
  if $state < 2
    write noise_rf_phase.raw v(xdut.lo_ib_p) v(xdut.lo_ib_n) v(xdut.lo_it_p) v(xdut.lo_it_n) v(xdut.lo_qb_p) v(xdut.lo_qb_n) v(xdut.lo_qt_p) v(xdut.lo_qt_n)
  else
    write noise_phase.raw v(xdut.lo_ib_p) v(xdut.lo_ib_n) v(xdut.lo_it_p) v(xdut.lo_it_n) v(xdut.lo_qb_p) v(xdut.lo_qb_n) v(xdut.lo_qt_p) v(xdut.lo_qt_n)
  end
  if $state = 0
    noise v(xdut.core_i_p,xdut.core_i_n) v.xrf.vemf lin 1 5.22e9 5.22e9 1
    write noise_rf_i.raw
  end
  if $state = 1
    noise v(xdut.core_q_p,xdut.core_q_n) v.xrf.vemf lin 1 5.22e9 5.22e9 1
    write noise_rf_q.raw
  end
  if $state > 1
    noise v(if_i_p,if_i_n) v.xrf.vemf lin 1 20e6 20e6 1
    write noise_if_i.raw
    noise v(if_q_p,if_q_n) v.xrf.vemf lin 1 20e6 20e6 1
    write noise_if_q.raw
  end
  let next = $state + 1
  set state = "$&next"
end

echo "note: noise is an estimate from .noise with the LO frozen, ngspice has no periodic noise analysis"
.endc

.end
