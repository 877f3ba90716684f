* palcap_cell_plain
.subckt palcap_cell_plain BL BLB WL VDD VSS

* pull-ups
* 0.42/0.45 restores only about 25 uA at tt, as in palcap_cell
xpu1 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs
* twice the access device's strength, cell ratio 2
xpd1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* access devices
* 0.4 um channels hold the read current near 80 uA at tt and cut mismatch
xpg1 BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2 BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends palcap_cell_plain
