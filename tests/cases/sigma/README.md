# Sigma reference case of the latch

`latch_arcs.json` holds the two arcs of `sky130_fd_sc_hd__lpflow_inputisolatch_1` in the layout of the `arcs` of a sigma reference plan (`plan.json`), written by hand in place of the bench's `setup.json`. D to Q is a pulse arc with SLEEP_B held at 1.8 V, and SLEEP_B to Q is the enable arc with D as its data pin.

Both arcs run at two unseen points of a grid of five geometric points from 0.01 ns to 1.5 ns and from 0.5 fF to 162 fF: the midpoint of the first interval of both axes (0.0187 ns, 1.03 fF) and that of the last interval of both axes (0.802 ns, 78.6 fF). The bench has not run this grid. Its last load stands for the cell's maximum load, since the kit's tt `rise_transition` of D to Q is 1.496 ns at 1.5 ns input slew and 162 fF.

`tests/sigma_latch.rs` takes the kit facts of the cell and runs both arc decks with `ngspice -b` for samples 1 to 8 (seeds 5001 to 5008).

No bench run stands behind the case, so `edge_times` are 0 and each window takes the load rule alone (250 ps plus 60 ps/fF after each input ramp).
