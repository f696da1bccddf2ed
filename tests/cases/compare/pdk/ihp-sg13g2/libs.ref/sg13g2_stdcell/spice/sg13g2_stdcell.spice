* Cell name: case_inv_1
.subckt case_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends

* Cell name: case_latch
* two cross-coupled inverters: each pull-down is gated by a PMOS gate
.subckt case_latch Q QN VDD VSS
XP0 Q QN VDD VDD sg13_lv_pmos w=1.000u l=130.00n
XP1 QN Q VDD VDD sg13_lv_pmos w=1.000u l=130.00n
XN0 Q QN VSS VSS sg13_lv_nmos w=640.00n l=130.00n
XN1 QN Q VSS VSS sg13_lv_nmos w=640.00n l=130.00n
.ends
