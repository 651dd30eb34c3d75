* MIM coefficients in the form of the kit's parameter file, with made-up shifts; at corner_factor 0 they are the 2 fF/um2 and 0.15 um that the c5i cells were sized with
.param sw_cap_mim_ca = {2e-15+corner_factor*3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
