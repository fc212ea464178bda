* ----------------------------------------------------------------------------
* ml_load.sp  line load equal to 15 sense-amplifier inputs
* ----------------------------------------------------------------------------
.subckt ml_load ML VSS
* the input device of sense_amp, source and drain at VSS: in inversion as it is
XMC0   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC1   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC2   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC3   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC4   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC5   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC6   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC7   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC8   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC9   VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC10  VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC11  VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC12  VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC13  VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
XMC14  VSS  ML  VSS  VSS  sg13_lv_nmos w=0.70u l=0.36u
.ends ml_load
