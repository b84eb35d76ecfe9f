* Vce end-to-end case: resistors stand in for npn13G2 and sources fix every node
.subckt npn13G2 c b e bn
rce c e 10k
rbe b e 10k
.ends

.subckt unit_t top bot vss
XQ_1 top b1 mid vss npn13G2
XQ_2 mid b1 bot vss npn13G2
vmid mid bot 0.4
rb b1 vss 1k
.ends

vtop t 0 pwl(0 1.5 100n 0.9)
vbot s 0 0.2
xu t s 0 unit_t
XQ9 t 0 0 0 npn13G2

.include save.spice
.control
tran 1n 100n
write vce.raw
.endc
.end
