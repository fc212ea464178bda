* ----------------------------------------------------------------------------
* wl_decoder.sp  static NAND-NOR word-line decoder
* ----------------------------------------------------------------------------
* WLANY (any word line high) keeps the write latches closed until every word line has
* fallen. NMOS at minimum L and PMOS that are off in standby at 0.18 um, for leakage;
* the 16 word-line drivers' PMOS leak most. Lines running the decoder's height carry
* named wire capacitors of ~0.1 fF/um.
.subckt wl_decoder A0 A1 A2 A3 WSTB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLANY VDD VSS
* address complements: minimum inverters, each drives two NAND2 inputs.
* Not timing-critical (the address is set 5 ns before WSTB rises).
XMAN0 A0B A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMAP0 A0B A0 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMAN1 A1B A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMAP1 A1B A1 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMAN2 A2B A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMAP2 A2B A2 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMAN3 A3B A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMAP3 A3B A3 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
* predecoders: NAND2, active low. Each output drives four NOR3 inputs
* (~4 fF) plus its vertical line (~3 fF). Series NMOS 0.30/0.13, parallel
* PMOS 0.30/0.18 (two of them off in standby on the selected output).
XMPA0N1 PAB0 A1B PA0_x VSS sg13_lv_nmos w=0.30u l=0.13u
XMPA0N2 PA0_x A0B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPA0P1 PAB0 A1B VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPA0P2 PAB0 A0B VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPA1N1 PAB1 A1B PA1_x VSS sg13_lv_nmos w=0.30u l=0.13u
XMPA1N2 PA1_x A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPA1P1 PAB1 A1B VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPA1P2 PAB1 A0 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPA2N1 PAB2 A1 PA2_x VSS sg13_lv_nmos w=0.30u l=0.13u
XMPA2N2 PA2_x A0B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPA2P1 PAB2 A1 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPA2P2 PAB2 A0B VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPA3N1 PAB3 A1 PA3_x VSS sg13_lv_nmos w=0.30u l=0.13u
XMPA3N2 PA3_x A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPA3P1 PAB3 A1 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPA3P2 PAB3 A0 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPB0N1 PBB0 A3B PB0_x VSS sg13_lv_nmos w=0.30u l=0.13u
XMPB0N2 PB0_x A2B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPB0P1 PBB0 A3B VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPB0P2 PBB0 A2B VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPB1N1 PBB1 A3B PB1_x VSS sg13_lv_nmos w=0.30u l=0.13u
XMPB1N2 PB1_x A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPB1P1 PBB1 A3B VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPB1P2 PBB1 A2 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPB2N1 PBB2 A3 PB2_x VSS sg13_lv_nmos w=0.30u l=0.13u
XMPB2N2 PB2_x A2B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPB2P1 PBB2 A3 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPB2P2 PBB2 A2B VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPB3N1 PBB3 A3 PB3_x VSS sg13_lv_nmos w=0.30u l=0.13u
XMPB3N2 PB3_x A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPB3P1 PBB3 A3 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMPB3P2 PBB3 A2 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
* vertical predecode lines: ~30 um each at ~0.1 fF/um
CWPA0 PAB0 VSS 3f
CWPA1 PAB1 VSS 3f
CWPA2 PAB2 VSS 3f
CWPA3 PAB3 VSS 3f
CWPB0 PBB0 VSS 3f
CWPB1 PBB1 VSS 3f
CWPB2 PBB2 VSS 3f
CWPB3 PBB3 VSS 3f
* strobe: WSTBB = ~WSTB drives the 16 NOR3 WSTBB inputs (~1.1 fF each) and
* its ~30 um line (3 fF), ~21 fF. Its fall starts the word line: NMOS 1.2/0.13
* (~0.06 ns at ss); it is off in standby (~2 nA). PMOS 1.2/0.13 ends the write
* (WSTBB rises, word lines fall); it is on in standby.
XMSN WSTBB WSTB VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XMSP WSTBB WSTB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
CWSTBB WSTBB VSS 3f
* rows. NOR3: three PMOS in series 0.60/0.13 (a stack off in standby leaks
* little), WSTBB's nearest the output so the stack's inner nodes are already
* high when the strobe arrives; NMOS 0.15/0.13 (they only discharge the
* small node). Inverter: NMOS 0.30/0.13 turns the driver on; PMOS 0.30/0.18.
* Driver: PMOS 1.0/0.18 raises ~22 fF of word line in ~0.1 ns at ss, -20 C and
* leaks ~1.3 nA in standby (1.0/0.13 would leak ~4 nA); NMOS 0.50/0.13 holds
* a low word line against the bit lines' coupling and ends the write.
* row 0: A1A0 = 0, A3A2 = 0
XMR0P1 R0_p1 PAB0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR0P2 R0_p2 PBB0 R0_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR0P3 R0_s WSTBB R0_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR0N1 R0_s PAB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR0N2 R0_s PBB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR0N3 R0_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR0IN R0_b R0_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR0IP R0_b R0_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR0DN WL0 R0_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR0DP WL0 R0_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 1: A1A0 = 1, A3A2 = 0
XMR1P1 R1_p1 PAB1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR1P2 R1_p2 PBB0 R1_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR1P3 R1_s WSTBB R1_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR1N1 R1_s PAB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR1N2 R1_s PBB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR1N3 R1_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR1IN R1_b R1_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR1IP R1_b R1_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR1DN WL1 R1_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR1DP WL1 R1_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 2: A1A0 = 2, A3A2 = 0
XMR2P1 R2_p1 PAB2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR2P2 R2_p2 PBB0 R2_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR2P3 R2_s WSTBB R2_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR2N1 R2_s PAB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR2N2 R2_s PBB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR2N3 R2_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR2IN R2_b R2_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR2IP R2_b R2_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR2DN WL2 R2_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR2DP WL2 R2_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 3: A1A0 = 3, A3A2 = 0
XMR3P1 R3_p1 PAB3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR3P2 R3_p2 PBB0 R3_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR3P3 R3_s WSTBB R3_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR3N1 R3_s PAB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR3N2 R3_s PBB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR3N3 R3_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR3IN R3_b R3_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR3IP R3_b R3_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR3DN WL3 R3_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR3DP WL3 R3_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 4: A1A0 = 0, A3A2 = 1
XMR4P1 R4_p1 PAB0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR4P2 R4_p2 PBB1 R4_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR4P3 R4_s WSTBB R4_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR4N1 R4_s PAB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR4N2 R4_s PBB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR4N3 R4_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR4IN R4_b R4_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR4IP R4_b R4_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR4DN WL4 R4_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR4DP WL4 R4_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 5: A1A0 = 1, A3A2 = 1
XMR5P1 R5_p1 PAB1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR5P2 R5_p2 PBB1 R5_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR5P3 R5_s WSTBB R5_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR5N1 R5_s PAB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR5N2 R5_s PBB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR5N3 R5_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR5IN R5_b R5_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR5IP R5_b R5_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR5DN WL5 R5_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR5DP WL5 R5_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 6: A1A0 = 2, A3A2 = 1
XMR6P1 R6_p1 PAB2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR6P2 R6_p2 PBB1 R6_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR6P3 R6_s WSTBB R6_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR6N1 R6_s PAB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR6N2 R6_s PBB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR6N3 R6_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR6IN R6_b R6_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR6IP R6_b R6_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR6DN WL6 R6_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR6DP WL6 R6_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 7: A1A0 = 3, A3A2 = 1
XMR7P1 R7_p1 PAB3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR7P2 R7_p2 PBB1 R7_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR7P3 R7_s WSTBB R7_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR7N1 R7_s PAB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR7N2 R7_s PBB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR7N3 R7_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR7IN R7_b R7_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR7IP R7_b R7_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR7DN WL7 R7_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR7DP WL7 R7_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 8: A1A0 = 0, A3A2 = 2
XMR8P1 R8_p1 PAB0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR8P2 R8_p2 PBB2 R8_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR8P3 R8_s WSTBB R8_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR8N1 R8_s PAB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR8N2 R8_s PBB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR8N3 R8_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR8IN R8_b R8_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR8IP R8_b R8_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR8DN WL8 R8_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR8DP WL8 R8_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 9: A1A0 = 1, A3A2 = 2
XMR9P1 R9_p1 PAB1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR9P2 R9_p2 PBB2 R9_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR9P3 R9_s WSTBB R9_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR9N1 R9_s PAB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR9N2 R9_s PBB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR9N3 R9_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR9IN R9_b R9_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR9IP R9_b R9_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR9DN WL9 R9_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR9DP WL9 R9_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 10: A1A0 = 2, A3A2 = 2
XMR10P1 R10_p1 PAB2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR10P2 R10_p2 PBB2 R10_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR10P3 R10_s WSTBB R10_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR10N1 R10_s PAB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR10N2 R10_s PBB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR10N3 R10_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR10IN R10_b R10_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR10IP R10_b R10_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR10DN WL10 R10_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR10DP WL10 R10_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 11: A1A0 = 3, A3A2 = 2
XMR11P1 R11_p1 PAB3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR11P2 R11_p2 PBB2 R11_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR11P3 R11_s WSTBB R11_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR11N1 R11_s PAB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR11N2 R11_s PBB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR11N3 R11_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR11IN R11_b R11_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR11IP R11_b R11_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR11DN WL11 R11_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR11DP WL11 R11_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 12: A1A0 = 0, A3A2 = 3
XMR12P1 R12_p1 PAB0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR12P2 R12_p2 PBB3 R12_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR12P3 R12_s WSTBB R12_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR12N1 R12_s PAB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR12N2 R12_s PBB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR12N3 R12_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR12IN R12_b R12_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR12IP R12_b R12_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR12DN WL12 R12_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR12DP WL12 R12_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 13: A1A0 = 1, A3A2 = 3
XMR13P1 R13_p1 PAB1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR13P2 R13_p2 PBB3 R13_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR13P3 R13_s WSTBB R13_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR13N1 R13_s PAB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR13N2 R13_s PBB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR13N3 R13_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR13IN R13_b R13_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR13IP R13_b R13_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR13DN WL13 R13_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR13DP WL13 R13_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 14: A1A0 = 2, A3A2 = 3
XMR14P1 R14_p1 PAB2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR14P2 R14_p2 PBB3 R14_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR14P3 R14_s WSTBB R14_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR14N1 R14_s PAB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR14N2 R14_s PBB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR14N3 R14_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR14IN R14_b R14_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR14IP R14_b R14_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR14DN WL14 R14_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR14DP WL14 R14_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* row 15: A1A0 = 3, A3A2 = 3
XMR15P1 R15_p1 PAB3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMR15P2 R15_p2 PBB3 R15_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR15P3 R15_s WSTBB R15_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMR15N1 R15_s PAB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR15N2 R15_s PBB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR15N3 R15_s WSTBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR15IN R15_b R15_s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMR15IP R15_b R15_s VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMR15DN WL15 R15_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR15DP WL15 R15_b VDD VDD sg13_lv_pmos w=1.00u l=0.18u
* WLANY = OR(WL0..WL15). NOR4 per group of four rows: NMOS 0.15/0.13 (off in
* standby, four in parallel ~2 nA), PMOS stack 0.60/0.13 (rises when the last
* word line falls). NAND4: series NMOS 0.60/0.13 pull WLANY down once every
* word line is low; parallel PMOS 0.30/0.18 (all four off in standby) raise it
* when a word line rises (the latches are already closed by WSTB then).
XMG0P0 G0_p0 WL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMG0P1 G0_p1 WL1 G0_p0 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG0P2 G0_p2 WL2 G0_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG0P3 G0 WL3 G0_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG0N0 G0 WL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG0N1 G0 WL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG0N2 G0 WL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG0N3 G0 WL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG1P0 G1_p0 WL4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMG1P1 G1_p1 WL5 G1_p0 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG1P2 G1_p2 WL6 G1_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG1P3 G1 WL7 G1_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG1N0 G1 WL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG1N1 G1 WL5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG1N2 G1 WL6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG1N3 G1 WL7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG2P0 G2_p0 WL8 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMG2P1 G2_p1 WL9 G2_p0 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG2P2 G2_p2 WL10 G2_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG2P3 G2 WL11 G2_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG2N0 G2 WL8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG2N1 G2 WL9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG2N2 G2 WL10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG2N3 G2 WL11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG3P0 G3_p0 WL12 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMG3P1 G3_p1 WL13 G3_p0 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG3P2 G3_p2 WL14 G3_p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG3P3 G3 WL15 G3_p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XMG3N0 G3 WL12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG3N1 G3 WL13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG3N2 G3 WL14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMG3N3 G3 WL15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMYN0 Y_n0 G0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMYN1 Y_n1 G1 Y_n0 VSS sg13_lv_nmos w=0.60u l=0.13u
XMYN2 Y_n2 G2 Y_n1 VSS sg13_lv_nmos w=0.60u l=0.13u
XMYN3 WLANY G3 Y_n2 VSS sg13_lv_nmos w=0.60u l=0.13u
XMYP0 WLANY G0 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMYP1 WLANY G1 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMYP2 WLANY G2 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMYP3 WLANY G3 VDD VDD sg13_lv_pmos w=0.30u l=0.18u
* NOR4 outputs to the NAND4: ~10 um each
CWG0 G0 VSS 1f
CWG1 G1 VSS 1f
CWG2 G2 VSS 1f
CWG3 G3 VSS 1f
.ends wl_decoder
