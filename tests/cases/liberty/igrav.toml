# IGRAV configuration for the Liberty writer case, config/igrav.toml with the four samples of samples.csv beside it

kit = "sky130A"

[[corner]]
name = "tt"
section = "tt"
liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"

[[corner]]
name = "ss"
section = "ss"
liberty = "sky130_fd_sc_hd__ss_100C_1v60.lib"

[[corner]]
name = "ff"
section = "ff"
liberty = "sky130_fd_sc_hd__ff_n40C_1v95.lib"

[cells]
names = [
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_1",
    "sky130_fd_sc_hd__lpflow_inputiso0p_1",
]

[grid]
slew_first_ns = 0.01
slew_last_ns = 1.5
load_first_ff = 0.5
start_points = 5
max_points = 8
# refinement target: 80% of the direct-run bound of 5% or 2 ps
refine_percent = 4.0
refine_ps = 1.6
sigma_probe_samples = 4
refine_sigma_percent = 20.0
refine_sigma_ps = 0.4

[monte_carlo]
samples = 4
first_seed = 1

# independent reference of the sigma check, on seeds of its own
[sigma_check]
samples = 200
first_seed = 5001

[bench]
step_divisor = 20.0
edge_step_divisor = 40.0
step_min_ps = 0.5
step_max_ps = 20.0
pilot_samples = 8
pilot_first_seed = 9001
window_sigmas = 6.0
window_transitions = 1.0
leakage_gmin = 1e-15
# input slew and load index of the pin capacitance runs
capacitance_slew_ns = 0.1
capacitance_load_ff = 0.5

[constraints]
slews_ns = [0.01, 0.5, 1.5]
bisection_steps = 12
setup_delay_growth = 0.1
hold_glitch = 0.1

[devices]
prefix = "sky130_fd_pr__"
kinds = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"]
# 1e-18 S, because the default gmin adds about 1.8 pA at the drain
gmin = 1e-18
step_mv = 1.0
samples = 50
check_samples = 3
# set B gives the drift threshold against the fit of set A
seed_sets = { A = 1, B = 1001, C = 2001 }
fresh_sets = { first_seed = 3001, sets = 10 }

[library]
corners = ["tt"]
fresh_cells = { tt = ["sky130_fd_sc_hd__lpflow_inputiso0p_1"] }
fresh_references = {}
