* ------------------------------------------------------------------------------
* cells.spice   Cell headers with the kit's pin order
* ------------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends

* header split over two lines, as in several kit cells
.subckt sky130_fd_sc_hd__o21ai_1 A1 A2 B1 VGND VNB VPB
+ VPWR Y
.ends
