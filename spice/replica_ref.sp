* ----------------------------------------------------------------------------
* replica_ref.sp  reference line: sixteen half-strength lines in parallel
* ----------------------------------------------------------------------------
.subckt replica_ref SLRFAR SAEB REF VDD VSS

* eight compare stacks of the cell (Q at 1, its search line on SLRFAR) on sixteen
* rows' load: each amplifier sees a line with half a miss's pull-down; SAEB, the
* sense tree's first stage, cuts every stack off a stage before SAE rises
* cut-off 1.20/0.13: three times the stack's width, so it adds little to the stack; REF's share
* capacitor (word_row) is sized for the current that is left
XS0A  REF  VDD    s0a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS0B  s0a  SLRFAR s0b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS0C  s0b  SAEB   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS1A  REF  VDD    s1a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS1B  s1a  SLRFAR s1b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS1C  s1b  SAEB   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS2A  REF  VDD    s2a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS2B  s2a  SLRFAR s2b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS2C  s2b  SAEB   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS3A  REF  VDD    s3a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS3B  s3a  SLRFAR s3b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS3C  s3b  SAEB   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS4A  REF  VDD    s4a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS4B  s4a  SLRFAR s4b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS4C  s4b  SAEB   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS5A  REF  VDD    s5a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS5B  s5a  SLRFAR s5b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS5C  s5b  SAEB   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS6A  REF  VDD    s6a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS6B  s6a  SLRFAR s6b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS6C  s6b  SAEB   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XS7A  REF  VDD    s7a  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS7B  s7a  SLRFAR s7b  VSS  sg13_lv_nmos w=0.40u l=0.13u
XS7C  s7b  SAEB   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
.ends replica_ref
