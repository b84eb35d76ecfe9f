* The impari top level, with the core's micromixer and top-quad collectors brought out through current probes

xbias iref vb_cb vb_i vb_q vb_n vcm_ref vdd 0 bias
xpoly lo_p lo_n vb_i vb_q lo_i_p lo_i_n lo_q_p lo_q_n 0 polyphase
xcore rf lo_i_p lo_i_n lo_q_p lo_q_n vb_cb out_p out_n vdd 0 mm_p mm_n tail_p tail_n quad_p quad_n core_probe
xif out_p out_n if_p if_n vb_n vcm_ref vdd 0 ifamp

* micromixer into the quad tails, top quad into the load
vmm_p mm_p tail_p 0
vmm_n mm_n tail_n 0
vquad_p quad_p out_p 0
vquad_n quad_n out_n 0
