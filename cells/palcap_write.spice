* palcap_write
.subckt palcap_write BL BLB D WEN_I VDD VSS

* data complement
xmn0 d_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp0 d_n D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in hold for a 1, and d_n settles in the low phase

* BL pull-down for a 0
* two 0.84 um devices in series sink several times the cell's access current,
* so the bitline reaches VSS well before the cell flips
xmn1 BL WEN_I bl_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 bl_s d_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BLB pull-down for a 1
xmn3 BLB WEN_I blb_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4 blb_s D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends palcap_write
