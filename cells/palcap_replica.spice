* palcap_replica
.subckt palcap_replica RBL RBLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* replica cells, one on every wordline
xc0 RBL RBLB WL0 VDD VSS palcap_cell_replica
xc1 RBL RBLB WL1 VDD VSS palcap_cell_replica
xc2 RBL RBLB WL2 VDD VSS palcap_cell_replica
xc3 RBL RBLB WL3 VDD VSS palcap_cell_replica
xc4 RBL RBLB WL4 VDD VSS palcap_cell_replica
xc5 RBL RBLB WL5 VDD VSS palcap_cell_replica
xc6 RBL RBLB WL6 VDD VSS palcap_cell_replica
xc7 RBL RBLB WL7 VDD VSS palcap_cell_replica
xc8 RBL RBLB WL8 VDD VSS palcap_cell_replica
xc9 RBL RBLB WL9 VDD VSS palcap_cell_replica
xc10 RBL RBLB WL10 VDD VSS palcap_cell_replica
xc11 RBL RBLB WL11 VDD VSS palcap_cell_replica
xc12 RBL RBLB WL12 VDD VSS palcap_cell_replica
xc13 RBL RBLB WL13 VDD VSS palcap_cell_replica
xc14 RBL RBLB WL14 VDD VSS palcap_cell_replica
xc15 RBL RBLB WL15 VDD VSS palcap_cell_replica

* dummy write driver
* gates held at VSS, so it only loads the bitlines as a data column's driver does
xw RBL RBLB VSS VSS VDD VSS palcap_write
.ends palcap_replica
