* ----------------------------------------------------------------------------
* replica_ref.sp  reference line: sixteen half-strength lines in parallel
* ----------------------------------------------------------------------------
.subckt replica_ref SLRFAR SAE REF VDD VSS

* SAE's complement cuts every stack off at the decision
* N 3.00 over P 0.40: saeb falls as SAE passes ~0.35 V, before the amplifiers' tails
* conduct, and takes eight 1.20 gates (~15 fF) down in ~40 ps at slow; on 0.30/0.60 it took
* 0.45 ns and REF fell on past the decision
XMI1  saeb   SAE    VSS  VSS  sg13_lv_nmos w=3.00u l=0.13u
XMI2  saeb   SAE    VDD  VDD  sg13_lv_pmos w=0.40u l=0.13u

* eight compare stacks of the cell (Q at 1, its search line on SLRFAR) on sixteen
* rows' load: each amplifier sees a line with half a miss's pull-down
* cut-off 1.20/0.13: three times the stack's width, so it adds little to the stack
XS0A  REF  VDD    s0a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS0B  s0a  SLRFAR s0b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS0C  s0b  saeb   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS1A  REF  VDD    s1a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS1B  s1a  SLRFAR s1b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS1C  s1b  saeb   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS2A  REF  VDD    s2a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS2B  s2a  SLRFAR s2b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS2C  s2b  saeb   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS3A  REF  VDD    s3a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS3B  s3a  SLRFAR s3b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS3C  s3b  saeb   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS4A  REF  VDD    s4a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS4B  s4a  SLRFAR s4b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS4C  s4b  saeb   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS5A  REF  VDD    s5a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS5B  s5a  SLRFAR s5b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS5C  s5b  saeb   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS6A  REF  VDD    s6a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS6B  s6a  SLRFAR s6b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS6C  s6b  saeb   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS7A  REF  VDD    s7a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS7B  s7a  SLRFAR s7b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS7C  s7b  saeb   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
.ends replica_ref
