* Self-written model library for tests/test_benches_noise_budget_hand.py, laid out like sky130A's
* combined library: each section sets its switches and includes a capacitor parameter file whose
* MIM parameters carry a Monte Carlo term multiplied by MC_PR_SWITCH.
.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include params_cap_nom.spice
.endl tt

* The same file with a later definition in the section itself: the later one wins.
.lib later
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include params_cap_nom.spice
.param sw_cap_mim_ca = 4e-15
.endl later

* Monte Carlo switched on: the statistical term is taken at its mean (0 here).
.lib mc
.param MC_PR_SWITCH=1
.param corner_factor=1
.param process_mc_factor=1
.include params_cap_nom.spice
.endl mc

.lib no_density
.param MC_PR_SWITCH=0
.param corner_factor=1
.param sw_cap_mim_dw = 1.5e-07
.endl no_density

* A value this reader can't evaluate: an unknown function.
.lib unknown_function
.param MC_PR_SWITCH=0
.param corner_factor=1
.param sw_cap_mim_ca = {2e-15*lookup(1)}
.param sw_cap_mim_dw = 1.5e-07
.endl unknown_function

.lib include_missing
.include no_such_params.spice
.endl include_missing

.lib unclosed
.param sw_cap_mim_ca = 2e-15
