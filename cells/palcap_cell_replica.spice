* palcap_cell_replica
.subckt palcap_cell_replica BL BLB WL VDD VSS
* qb is tied to VDD, so q holds 0 through its own pull-down and the read
* current and read bump are those of a data cell storing 0

* pull-ups
* 0.42/0.45 restores only about 25 uA at tt, so the plates and not this
* device set the critical charge
xpu1 q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 VDD q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs
* twice the access device's strength, cell ratio 2
xpd1 q VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2 VDD q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* access devices
* 0.4 um channels hold the read current near 80 uA at tt and cut mismatch
xpg1 BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2 BLB WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIM plates across q and the tied qb
* each bottom plate sits on its own node and its top plate is strapped to the other
xc1 VDD q sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.27
xc2 q VDD sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.27

* wire estimates
* The extracted array carries 19.5 fF on each bitline and 18 fF on each wordline, so the
* replica column takes the same per cell and its bitlines fall no faster than a data column's.
cbl BL VSS 0.95f
cblb BLB VSS 0.95f
cwl WL VSS 1.13f
cblq BL q 0.27f
cblbqb BLB VDD 0.25f
.ends palcap_cell_replica
