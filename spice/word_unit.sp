* ----------------------------------------------------------------------------
* word_unit.sp  drawn unit: word row and its two replica lines
* ----------------------------------------------------------------------------
.include ml_precharge.sp
.include sense_amp.sp
.include word_row.sp
.include replica_full.sp
.include replica_ref.sp

.subckt word_unit WL
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ SE SLRFAR PREB REF SAE PRE MATCH VDD VDDS VSS

XROW WL
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ REF SAE PRE PREB MATCH VDD VDDS VSS word_row
XFULL SE SLRFAR PREB MLR SAEB SAE PRE VDD VDDS VSS replica_full
XREF  SLRFAR SAEB REF VDD VSS replica_ref
.ends word_unit
