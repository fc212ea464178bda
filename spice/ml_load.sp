* ----------------------------------------------------------------------------
* ml_load.sp  line load equal to 15 sense-amplifier inputs
* ----------------------------------------------------------------------------
.subckt ml_load ML VSS
* the input device of sense_amp, source and drain at VSS: in inversion as it is
XMC0   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC1   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC2   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC3   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC4   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC5   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC6   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC7   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC8   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC9   VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC10  VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC11  VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC12  VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC13  VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
XMC14  VSS  ML  VSS  VSS  sg13_lv_nmos w=1.00u l=0.25u
.ends ml_load
