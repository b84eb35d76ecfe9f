* Stand-in I/Q pair for benches/iq/noise.sp: each noisy part is one resistor whose noise reaches the
* channels' sum nodes through noiseless sources of set weight, so every output density is known.
* The parameters come from params.spice, written by tests/test_noise_iq_post.py.
.global sum_i sum_q

* kit devices: noiseless leaks to bn so that no net floats, and the noise in rnoise alone
.subckt npn13G2 c b e bn params: wi=0 wq=0
rc c bn 1meg noisy=0
rb b bn 1meg noisy=0
re e bn 1meg noisy=0
rnoise nz 0 {rn}
gi 0 sum_i nz 0 {wi}
gq 0 sum_q nz 0 {wq}
.ends npn13G2

.subckt rppd a b body params: wi=0 wq=0
rab a b 1k noisy=0
rnoise nz 0 {rn}
gi 0 sum_i nz 0 {wi}
gq 0 sum_q nz 0 {wq}
.ends rppd

.subckt cap_cmim a b
rab a b 1g noisy=0
.ends cap_cmim

* micromixer_iq as drawn in the architecture: a shared input half, and a Q11, Q2 and Q12 branch
* into each channel. The RF reaches both sums from rf_in.
.subckt micromixer_iq rf_in i_p i_n q_p q_n vb_cb vss
XCBLK_1 rf_in x cap_cmim
XQ1_1 x x e1_1 vss npn13G2 wi={s_i} wq={s_q}
XRE1_1 e1_1 vss vss rppd wi={s_i} wq={s_q}
XQ11_1 i_p vb_cb e11_1 vss npn13G2 wi={h_i} wq={cross}
XRE11_1 e11_1 x vss rppd wi={h_i} wq={cross}
XQ11_2 q_p vb_cb e11_2 vss npn13G2 wi={cross} wq={h_q}
XRE11_2 e11_2 x vss rppd wi={cross} wq={h_q}
XQ2_1 c2_i x e2_1 vss npn13G2 wi={h_i} wq={cross}
XRE2_1 e2_1 vss vss rppd wi={h_i} wq={cross}
XQ12_1 i_n vb_cb c2_i vss npn13G2 wi={h_i} wq={cross}
XQ2_2 c2_q x e2_2 vss npn13G2 wi={cross} wq={h_q}
XRE2_2 e2_2 vss vss rppd wi={cross} wq={h_q}
XQ12_2 q_n vb_cb c2_q vss npn13G2 wi={cross} wq={h_q}
gsig_i 0 sum_i rf_in 0 1
gsig_q 0 sum_q rf_in 0 1
.ends micromixer_iq

* a quad's noise reaches its channel in proportion to its frozen base voltage
.subckt quad lo_p lo_n sum params: k=0
rnoise nz 0 {rn}
bnoise 0 sum i = v(nz) * {k} * v(lo_p, lo_n)
.ends quad

.subckt ifamp sum params: w=0
rnoise nz 0 {rn}
gnoise 0 sum nz 0 {w}
.ends ifamp

.subckt core_iq rf_in lo_ib_p lo_ib_n lo_it_p lo_it_n lo_qb_p lo_qb_n lo_qt_p lo_qt_n vb_cb vss
xmm rf_in tail_i_p tail_i_n tail_q_p tail_q_n vb_cb vss micromixer_iq
xqib lo_ib_p lo_ib_n sum_i quad k={k_i}
xqit lo_it_p lo_it_n sum_i quad k={k_i}
xqqb lo_qb_p lo_qb_n sum_q quad k={k_q}
xqqt lo_qt_p lo_qt_n sum_q quad k={k_q}
.ends core_iq

* Each base line has 1.5 kOhm to a fixed common mode, and the transient LO is a current between the
* lines. It is off at time zero, so the operating points see only the bench's freeze currents.
.subckt impari_iq rf lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vdd vss
vcm lo_cm 0 0.8
rib_p lo_ib_p lo_cm 1.5k noisy=0
rib_n lo_ib_n lo_cm 1.5k noisy=0
rit_p lo_it_p lo_cm 1.5k noisy=0
rit_n lo_it_n lo_cm 1.5k noisy=0
rqb_p lo_qb_p lo_cm 1.5k noisy=0
rqb_n lo_qb_n lo_cm 1.5k noisy=0
rqt_p lo_qt_p lo_cm 1.5k noisy=0
rqt_n lo_qt_n lo_cm 1.5k noisy=0
bib lo_ib_n lo_ib_p i = time > 1n ? {lo_ib_amp / 3000} * cos(2 * 3.141592653589793 * (2.6e9 * time - {lo_ib_phase / 360})) : 0
bit lo_it_n lo_it_p i = time > 1n ? {lo_it_amp / 3000} * cos(2 * 3.141592653589793 * (2.6e9 * time - {lo_it_phase / 360})) : 0
bqb lo_qb_n lo_qb_p i = time > 1n ? {lo_qb_amp / 3000} * cos(2 * 3.141592653589793 * (2.6e9 * time - {lo_qb_phase / 360})) : 0
bqt lo_qt_n lo_qt_p i = time > 1n ? {lo_qt_amp / 3000} * cos(2 * 3.141592653589793 * (2.6e9 * time - {lo_qt_phase / 360})) : 0

vvb vb_cb 0 1
xcore rf lo_ib_p lo_ib_n lo_it_p lo_it_n lo_qb_p lo_qb_n lo_qt_p lo_qt_n vb_cb vss core_iq
rsum_i sum_i 0 1 noisy=0
rsum_q sum_q 0 1 noisy=0

* core outputs, and IF pins carrying the sums and each channel's 20 MHz tone
ecore_i core_i_p core_i_n sum_i 0 1
rcore_i core_i_n 0 1 noisy=0
ecore_q core_q_p core_q_n sum_q 0 1
rcore_q core_q_n 0 1 noisy=0
xifi sum_i ifamp w={f_i}
xifq sum_q ifamp w={f_q}
eif_i if_i_x if_i_n sum_i 0 {e_i}
vif_i if_i_p if_i_x dc 0 sin(0 {if_i_amp} 20e6)
vcm_i if_i_n 0 2.4
eif_q if_q_x if_q_n sum_q 0 {e_q}
vif_q if_q_p if_q_x dc 0 sin(0 {if_q_amp} 20e6)
vcm_q if_q_n 0 2.4
.ends impari_iq
