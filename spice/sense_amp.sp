* ----------------------------------------------------------------------------
* sense_amp.sp  match-line sense amplifier and MATCH latch
* ----------------------------------------------------------------------------
.subckt sense_amp ML REF SAEN SAE PRE MATCH VDD VSS

* local timing
XMI1  saenb  SAEN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMI2  saenb  SAEN   VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u
XMI3  saeb   SAE    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XMI4  saeb   SAE    VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u

* input isolation, on while SAE is low
* 0.50/0.13 pairs: every line carries 16 of them; 0.60 cost 0.11 ns of SE to SAE
* at slow, 0.40 lost more in the decision than it gained (gm 142 mV above ML)
XMT1  ML     saeb   gm   VSS  sg13_lv_nmos w=0.50u l=0.13u
XMT2  ML     SAE    gm   VDD  sg13_lv_pmos w=0.50u l=0.13u
XMT3  REF    saeb   gr   VSS  sg13_lv_nmos w=0.50u l=0.13u
XMT4  REF    SAE    gr   VDD  sg13_lv_pmos w=0.50u l=0.13u

* input pair
* 0.70/0.36: 0.25 um^2, ~10.6 mV sigma of the pair
XMN1  x1     gm     VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMN2  x2     gr     VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u

* drain switches and precharge of the integrating nodes
* on SAE itself: the isolation PMOS is off by SAE ~0.35 V, before the switch
* turns on; two inverters here cost 0.11 ns of SAE to MATCH at slow
XMS1  d1     SAE    x1   VSS  sg13_lv_nmos w=0.50u l=0.13u
XMS2  d2     SAE    x2   VSS  sg13_lv_nmos w=0.50u l=0.13u
XMP1  d1     SAE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u
XMP2  d2     SAE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u

* release: rel rises once D1 or D2 has fallen to the NAND's trip
XR    d1     d2     rel  vl   VSS  sense_release

* latch and release supply, off while SAEN is low: in standby their off devices
* sit in series with it (7.5 nA less at fast); 3.00: 2.00 cost 12 ps at slow
XMG   vl     saenb  VDD  VDD  sg13_lv_pmos w=3.00u l=0.13u
XL    d1 d2 rel saenb hit miss vl VSS sense_latch

* miss decision, identical loads on both sides; HITB drives an equal dummy
* 0.40/0.13 over 0.15/0.13: skewed high, so the equalised level (< 0.5 V) is no miss.
* NMOS that are off in standby stay at L = 0.13: the kit's NMOS leaks more as L
* grows (0.15/0.20: 1.6 nA, 0.15/0.13: 0.5 nA at fast)
XMO1  hitb   hit    VDD  VDD  sg13_lv_pmos w=0.40u l=0.13u
XMO2  hitb   hit    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMO3  missb  miss   VDD  VDD  sg13_lv_pmos w=0.40u l=0.13u
XMO4  missb  miss   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMO5  VDD    hitb   VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u

* MATCH latch
* weak: both the preset and the clear overwrite it. The hold of LMB low is four
* 0.15/0.13 in series, as weak as one 0.15/0.60 that leaked 7 nA at fast
XML1  lm     lmb    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XML2  lm     lmb    VDD  VDD  sg13_lv_pmos w=0.15u l=0.40u
XML3  lmb    lm     hold1 VSS sg13_lv_nmos w=0.15u l=0.13u
XML4  hold1  lm     hold2 VSS sg13_lv_nmos w=0.15u l=0.13u
XML5  hold2  lm     hold3 VSS sg13_lv_nmos w=0.15u l=0.13u
XML6  hold3  lm     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XML7  lmb    lm     VDD  VDD  sg13_lv_pmos w=0.15u l=0.40u
XMC1  lmb    PRE    VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u

* clear: a decided miss pulls LMB up
XMC2  lmb    missb  VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u

* output, ~10 fF of flag register and wire
* P 1.00/0.20: MATCH rises at the preset, off the access path. 1.50/0.13 leaked
* 6 nA at fast; 1.50/0.20 loaded LMB and cost 13 ps of the clear at slow
XMQ1  MATCH  lmb    VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XMQ2  MATCH  lmb    VDD  VDD  sg13_lv_pmos w=1.00u l=0.20u
.ends sense_amp

* ----------------------------------------------------------------------------
* second stage
* ----------------------------------------------------------------------------
.subckt sense_latch D1 D2 REL SAENB HIT MISS VDD VSS

* headers: a weak one holds the equalised latch from SAEN; the first stage's
* fall turns the strong ones on, so the latch draws little before it integrates
XMH1  top    SAENB  VDD  VDD  sg13_lv_pmos w=0.15u l=0.50u
XMH2  top    D1     VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
XMH3  top    D2     VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u

* cross-coupled pair
* 0.12 um^2 each: ~11 mV per device, divided by the first stage's gain; NMOS
* long, so that the equaliser beats the loop at 1.08 V, -20 C
XMA1  HIT    MISS   top  VDD  sg13_lv_pmos w=0.80u l=0.15u
XMA2  MISS   HIT    top  VDD  sg13_lv_pmos w=0.80u l=0.15u
XMA3  HIT    MISS   VSS  VSS  sg13_lv_nmos w=0.40u l=0.30u
XMA4  MISS   HIT    VSS  VSS  sg13_lv_nmos w=0.40u l=0.30u

* first stage into the latch: the side whose D falls first lets go first
XMB1  HIT    D1     VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
XMB2  MISS   D2     VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u

* equaliser, stronger than the loop
* N gated by D1 and D2 in series: it lets go as the first stage falls, with no
* gate delay (on REL's inverse the latch was let go after D1, D2 had run down)
XME1  HIT    D1     eqn  VSS  sg13_lv_nmos w=1.50u l=0.13u
XME3  eqn    D2     MISS VSS  sg13_lv_nmos w=1.50u l=0.13u
XME2  HIT    REL    MISS VDD  sg13_lv_pmos w=1.00u l=0.13u

* reset to VSS while SAEN is low
XMZ1  HIT    SAENB  VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u
XMZ2  MISS   SAENB  VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u
.ends sense_latch

* ----------------------------------------------------------------------------
* release
* ----------------------------------------------------------------------------
.subckt sense_release D1 D2 REL VDD VSS

* strong P over weak series N, so that it trips early
XMR1  REL    D1     rx   VSS  sg13_lv_nmos w=0.15u l=0.13u
XMR2  rx     D2     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMR3  REL    D1     VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
XMR4  REL    D2     VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
.ends sense_release
