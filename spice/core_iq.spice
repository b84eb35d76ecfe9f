* Impari I/Q core: micromixer_iq, two stacked quad pairs and their loads

.subckt core_iq rf_in lo_ib_p lo_ib_n lo_it_p lo_it_n lo_qb_p lo_qb_n lo_qt_p lo_qt_n vb_cb
+ out_i_p out_i_n out_q_p out_q_n vdd vss

* RF current, split by units between the channels
xmm rf_in tail_i_p tail_i_n tail_q_p tail_q_n vb_cb vss micromixer_iq

* Tail wiring until layout. The drawn single core's tails extract at 39 fF, and the pair's
* run about a third further to reach quads on both sides of the micromixer.
xcw_tail_i_p tail_i_p vss cparasitic C=50f
xcw_tail_i_n tail_i_n vss cparasitic C=50f
xcw_tail_q_p tail_q_p vss cparasitic C=50f
xcw_tail_q_n tail_q_n vss cparasitic C=50f

* channel I
xqib tail_i_p tail_i_n lo_ib_p lo_ib_n mid_i_p mid_i_n vss quad
xqit mid_i_p mid_i_n lo_it_p lo_it_n out_i_p out_i_n vss quad
xloadi out_i_p out_i_n vdd vss load_iq

* channel Q, whose LO phases run 45 degrees behind channel I's
xqqb tail_q_p tail_q_n lo_qb_p lo_qb_n mid_q_p mid_q_n vss quad
xqqt mid_q_p mid_q_n lo_qt_p lo_qt_n out_q_p out_q_n vss quad
xloadq out_q_p out_q_n vdd vss load_iq

.ends core_iq
