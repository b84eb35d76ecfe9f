* Stand-in for the leakage bench: known tones between the RF pin and the generator's EMF
* The tests write params.spice with the amplitudes of each case (tests/test_leakage_post.py)
.include params.spice

* The 5.2 GHz tone on emf is common to both ends of the generator resistance, so it must cancel
.subckt gen pin
vemf emf 0 dc 0 sin(0 {common_amp} 5.2e9)
vlo b emf dc 0 sin(0 {lo_amp} 2.6e9)
vrf a b dc 0 sin(0 {rf_amp} 5.22e9)
vleak pin a dc 0 sin(0 {leak_amp} 5.2e9 0 0 45)
.ends

* flat, as the extracted core is
.subckt core rf
rtp rf tail_p 1k
rtpg tail_p 0 1k
rtn rf tail_n 2k
rtng tail_n 0 1k
rin rf xmm_x 1k
rx xmm_x 0 1k
.ends

.subckt dut rf
xcore rf core
.ends

xrf rf gen
xdut rf dut

* LO tones across the IF pins, on a common mode of both that must cancel
vifcm if_n 0 dc 2.4 sin(2.4 0.02 2.6e9)
vif_lo if_p mid dc 0 sin(0 {if_lo_amp} 2.6e9 0 0 60)
vif_lo2 mid if_n dc 0 sin(0 {if_lo2_amp} 5.2e9 0 0 20)

.save v(rf) v(xrf.emf) v(xdut.xcore.xmm_x) v(xdut.xcore.tail_p) v(xdut.xcore.tail_n) v(if_p) v(if_n)

.control
tran 2p 120n 0 2p
set filetype=binary
write leakage.raw
.endc
.end
