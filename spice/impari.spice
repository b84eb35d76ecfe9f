* Impari: sub-harmonic downconversion mixer, 5.2 GHz RF to IF with a 2.6 GHz LO

.subckt impari rf lo_p lo_n if_p if_n iref vdd vss

xbias iref vb_cb vb_i vb_q vb_n vcm_ref vdd vss bias
xpoly lo_p lo_n vb_i vb_q lo_i_p lo_i_n lo_q_p lo_q_n vss polyphase
xcore rf lo_i_p lo_i_n lo_q_p lo_q_n vb_cb core_p core_n vdd vss core
xif core_p core_n if_p if_n vb_n vcm_ref vdd vss ifamp

.ends impari
