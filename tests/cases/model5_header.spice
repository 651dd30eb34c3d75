* header in the form of signoff's, for the variant's MIM reader: 2 fF/um2 and 0.15 um at corner_factor 0
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=0
.param process_mc_factor=1
.include model5_kit/parameters_cap_nom.spice
.option seed=1
.temp 27
.param vdd=1.8
