* ----------------------------------------------------------------------------
* sl_dummy.sp  replica search line loaded as an array column
* ----------------------------------------------------------------------------
* The replica stacks hang at SLRFAR, the far end, so they see the edge of a column's last
* cell: a replica lighter than the lines it times fires early. Column wire ~48 um of
* Metal2 at 0.1 fF/um and ~0.4 ohm/um, in two halves.
.subckt sl_dummy SLR SLRFAR VSS
* seven of a column's 16 compare gates: the replicas' nine stacks (eight for REF,
* one for MLR) hang on SLRFAR and are the other nine
XMG0  VSS SLR    VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMG1  VSS SLR    VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMG2  VSS SLR    VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMG3  VSS SLR    VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMG4  VSS SLRMID VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMG5  VSS SLRMID VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMG6  VSS SLRMID VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* estimated column wire: 2.4 fF and ~10 ohm for each half
RW1 SLR SLRMID 10
CW1 SLRMID VSS 2.4f
RW2 SLRMID SLRFAR 10
CW2 SLRFAR VSS 2.4f
.ends sl_dummy
