# Sigma reference case of the latch

`latch_arcs.json` holds the two arcs of `sky130_fd_sc_hd__lpflow_inputisolatch_1` in the layout of the `arcs` of a sigma reference plan (`plan.json`), written by hand in place of the bench's `setup.json`. D to Q is a pulse arc with SLEEP_B held at 1.8 V, and SLEEP_B to Q is the enable arc with D as its data pin.

Both arcs run at two unseen points of a grid of five geometric points from 0.01 ns to 1.5 ns and from 0.5 fF to 162 fF: the midpoint of the first interval of both axes (0.0187 ns, 1.03 fF) and that of the last interval of both axes (0.802 ns, 78.6 fF). The bench has not run this grid. Its last load stands for the cell's maximum load, since the kit's tt `rise_transition` of D to Q is 1.496 ns at 1.5 ns input slew and 162 fF.

`tests/sigma_latch.rs` takes the kit facts of the cell and runs both arc decks with `ngspice -b` for samples 1 to 8 (seeds 5001 to 5008).

No bench run stands behind the case, so `edge_times` are 0 and each window takes the load rule alone (250 ps plus 60 ps/fF after each input ramp).

# Sigma between grid points

`between/run.json` is a cell run record written by hand for `tests/python/test_sigma_between.py`, in the layout that `igrav candidate --baseline` reads. It holds one arc, `sky130_fd_sc_hd__lpflow_clkinvkapwr_1` A to Y at tt, and one point, 0.3134 ns and 15.22 fF: the geometric midpoint of the interval from 0.2291 to 0.4286 ns and from 10.42 to 22.25 fF of the tt grid of commit "Refresh the regression report with the reltol candidate on five cells". Its edge time, 0.5 ns, is above the largest nominal delay plus transition of that grid's four points around it (0.487 ns). The model files, digests and run figures of the record are left empty, since the candidate run reads only the corner and the arc.
