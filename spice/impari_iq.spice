* Impari I/Q pair: two sub-harmonic mixers on one RF input, mixer Q driven 45 degrees of LO after mixer I

.subckt impari_iq rf lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vdd vss

xbias iref vb_cb vb_i vb_q vb_n vcm_ref vdd vss bias

* quadrature LO, then eight phases 45 degrees apart for the four quads
xpoly lo_p lo_n ph_i_p ph_i_n ph_q_p ph_q_n vss polyphase_iq
xoctet ph_i_p ph_i_n ph_q_p ph_q_n vb_i vb_q lo_ib_p lo_ib_n lo_it_p lo_it_n lo_qb_p lo_qb_n lo_qt_p lo_qt_n
+ vss octet

xcore rf lo_ib_p lo_ib_n lo_it_p lo_it_n lo_qb_p lo_qb_n lo_qt_p lo_qt_n vb_cb core_i_p core_i_n core_q_p core_q_n
+ vdd vss core_iq

* one IF amplifier a channel, sharing the bias cell's references; ifamp_iq has more gain than the
* single mixer's ifamp, because each channel's core carries half of the RF current
xifi core_i_p core_i_n if_i_p if_i_n vb_n vcm_ref vdd vss ifamp_iq
xifq core_q_p core_q_n if_q_p if_q_n vb_n vcm_ref vdd vss ifamp_iq

.ends impari_iq
