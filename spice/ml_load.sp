* ml_load: the line load that makes every ML look like REF (hand-written, DR1).
* sg13_lv devices only. Ports: ML VSS
* REF carries the 16 live SA inputs of the word rows; an ML carries its own SA's
* input and these 15 MOS capacitors, each the SA input device's size (0.60/0.25,
* W*L = 0.15 um^2), gate on the line, source, drain and bulk at VSS. With the line
* precharged they are in strong inversion, as the live inputs (source at VSS), so
* they add the same gate charge per volt as the SA inputs over the whole fall.
.subckt ml_load ML VSS
XMC0  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC1  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC2  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC3  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC4  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC5  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC6  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC7  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC8  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC9  VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC10 VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC11 VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC12 VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC13 VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMC14 VSS ML VSS VSS sg13_lv_nmos w=0.60u l=0.25u
.ends ml_load
