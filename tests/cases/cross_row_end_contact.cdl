* ----------------------------------------------------------------------------
* cross_row_end_contact.cdl: end contact beside the other row's gate contact
* ----------------------------------------------------------------------------
* Five devices of sap_bsa_x1 in the slots of an early floorplan, laid out
* from cross_row_end_contact.placement. The N row's end contact of B (MNLB)
* stands 0.135 um from the gate contact of the P device MPPB in the slot
* before it, so B's Metal1 vertical cannot pass the gate row there, and the
* router finds no routing in either pitch. The placement model keeps gate
* pads of the two rows apart, but not a gate contact from the other row's
* end contact.
.SUBCKT cross_row_end_contact EN Y YB VDD VSS
*.PININFO EN:I Y:O YB:O VDD:B VSS:B
MPPB  B    EN   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MNLB  B    A    TB   VSS sg13_lv_nmos w=0.15u l=0.25u
MNY   Y    A    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MPYB  YB   B    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
MNN   NN   EN   NL1  VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
