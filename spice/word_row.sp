* ----------------------------------------------------------------------------
* word_row.sp  one word: 16 cells, precharge, sense amplifier, REF's share
* ----------------------------------------------------------------------------
.subckt word_row WL
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ REF SAE PRE PREB MATCH VDD VDDS VSS

* cells
XC0   WL BL0 BLB0 SL0 SLB0 ML VDD VSS cam_cell
XC1   WL BL1 BLB1 SL1 SLB1 ML VDD VSS cam_cell
XC2   WL BL2 BLB2 SL2 SLB2 ML VDD VSS cam_cell
XC3   WL BL3 BLB3 SL3 SLB3 ML VDD VSS cam_cell
XC4   WL BL4 BLB4 SL4 SLB4 ML VDD VSS cam_cell
XC5   WL BL5 BLB5 SL5 SLB5 ML VDD VSS cam_cell
XC6   WL BL6 BLB6 SL6 SLB6 ML VDD VSS cam_cell
XC7   WL BL7 BLB7 SL7 SLB7 ML VDD VSS cam_cell
XC8   WL BL8 BLB8 SL8 SLB8 ML VDD VSS cam_cell
XC9   WL BL9 BLB9 SL9 SLB9 ML VDD VSS cam_cell
XC10  WL BL10 BLB10 SL10 SLB10 ML VDD VSS cam_cell
XC11  WL BL11 BLB11 SL11 SLB11 ML VDD VSS cam_cell
XC12  WL BL12 BLB12 SL12 SLB12 ML VDD VSS cam_cell
XC13  WL BL13 BLB13 SL13 SLB13 ML VDD VSS cam_cell
XC14  WL BL14 BLB14 SL14 SLB14 ML VDD VSS cam_cell
XC15  WL BL15 BLB15 SL15 SLB15 ML VDD VSS cam_cell

* line: precharge and the amplifier, nothing else
XPC  ML PREB VDD ml_precharge
XSA  ML REF SAE PRE MATCH VDDS VSS sense_amp

* REF's share: a precharge as ML's, and for the cells' compare drains a PMOS with gate,
* source and drain on REF in the precharge's well; at Vgs = 0 it never inverts, so it
* draws no gate current at any level of REF
* 1.00/2.00: ~5 fF; with the drawn share's wire (18 fF) and the amplifier input about an ML's
* load less the share of the third device in each stack, so that eight stacks on sixteen
* shares fall half as far as a one-bit miss
XPCR REF PREB VDD ml_precharge
XMCR REF REF REF VDD sg13_lv_pmos w=1.00u l=2.00u
.ends word_row
