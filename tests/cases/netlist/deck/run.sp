* Flattening case: three levels, ports, inner nets, a cell used before its definition
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include cells.spice
.include spice/core.spice
.param vdd=3.3

vdd vdd 0 {vdd}
XDUT rf out vdd 0 top_t   $ defined below
XQ0 vdd rf 0 0 npn13G2 Nx=1 ; a top-level unit

.subckt top_t rf_in if_out vdd vss
Xcore rf_in mid if_out
+ vdd vss core_t w={ 2 * 1 }
R1 mid vss 1k
.ends top_t

.control
tran 1p 1n
.endc
.end
