# Why the kit header is not read with liberty-db

The kit Liberty header is read by the project's own small Liberty reader (`src/kit/liberty.rs`) and not by the crates.io crate liberty-db. A probe program called liberty-db 0.17.5 (`Library::<DefaultCtx>::parse_lib_file`) on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` and parsed it in 168 ms, but on copies of the tt header with `time_unit` deleted, with `time_unit : "1fortnight"` and with `slew_derate_from_library` deleted it still printed `time_unit _1ns` and `slew_derate 1.0` without an error. It also returned `voltage_map` sorted by name (KAPWR first) rather than in file order (VSS first), so you would get neither the error on a bad header nor the file order that the written Liberty keeps.
