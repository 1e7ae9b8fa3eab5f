Design review
=============

The plan (IGRAV architecture) was reviewed before design work by reviewers who had only the specification and the plan, and who reported only faults they could show with a failing case. Rows R1 to R13 are the findings of that review, each fixed in the plan. Rows I1 to I3 come from a second reading of the plan in which nothing was simulated. Rows C1 to C36 are defects of the built bench, found in its runs and probes. Rows D1 to D5 come from a second review of the plan before the latch and the other corners. A part that is not built yet names its row in ``signoff/pending``. Later work that changes the architecture is reviewed the same way and adds its rows here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The semi-deviation as sqrt(2 x the one-sided mean) reads 1.40 sigma on 50 Gaussian samples (isobufsrc_1 gave late 2.70 ps and early 2.23 ps against a sigma of 1.73 ps). A reference with the same formula would not see it.
     - High
     - Each side is divided by its own sample count, so both sides equal sigma on symmetric data.
     - Unit test on a large Gaussian sample, which requires early and late within 2% of sigma.
   * - R2
     - Id taken at the drain is junction leakage and GIDL at Vg = 0. On pfet_01v8_hvt at W = 0.42 um it gives SS = -467 mV/dec, and on nfet_01v8 the junction floor gives up to 4110 mV/dec, which hides a 100 mV/dec shift from the score.
     - High
     - Id is the channel current at the source terminal, with the body on its own node.
     - The batch-deck agreement on every device size at tt, ss and ff (``make devices``, ``build/devices/<corner>/check.csv``; worst SS difference 4.6e-4 mV/dec at ss). ``tests/drift.rs`` plants an SS shift of +10 mV/dec on every sample, which the score flags.
   * - R3
     - A sigma fault that scales every value by 1000 makes every arc miss. The missed tables are dropped, nothing written is left to fail, and CI passes.
     - High
     - The miss list is committed, and CI fails when the fresh misses differ from it in either direction.
     - The sigma check (``tests/python/sigma_check.py``) fails when its fresh misses differ from the rows of ``signoff/pending`` in either direction, or when a listed cell is still in the merged library (``test_spoiled_tables_cannot_hide``). In a copy with every deviation from nominal doubled, 65 of 96 comparisons missed. The fault entry for the dropped mismatch switch is caught the same way.
   * - R4
     - About 320 comparisons a corner at 99% each leave about three false misses on a correct bench, frozen by the fixed seeds. The interval also ignored the noise of the reference run.
     - High
     - The F interval uses both sample counts. Each arc class is held at 99% family-wise, split among its m comparisons by the Sidak rule, and m is printed with the bound.
     - Unit tests of the bound (published F values, the Sidak split for m = 1 and m = 20, ratios just inside and past the bound, 0.49 ps and 0.51 ps beyond it, both of which miss since row C5). On the bench at tt no comparison of 256 missed, and the worst was +0.72 of its bound (``reports/sigma_check_tt.md``, commit "Probe each grid point on the coarse step and take its nominal edges on windows around the probed edges"). A uniform scale of every late cell_rise sigma above 1.162 or below 0.738 makes a point miss.
   * - R5
     - The kit's mismatch moves only vth0, so late over early is 1.05 to 1.16, while the bound for 25 samples a side spans about 0.64 to 1.38. An exchange of early and late passes the statistical check.
     - High
     - A one-point hand check recomputes nominal, early and late from ``samples.csv`` and requires the written values.
     - pytest hand check with numpy at one grid point of every arc class, and the fault entry for early and late exchanged.
   * - R6
     - The kit header gives time_unit "1ns" at tt, ss and ff, so the fault "sigma in ns where the header says ps" changes nothing when planted literally.
     - Medium
     - The unit fault writes ps values under "1ns", a factor of 1000.
     - pytest hand check, which converts by the header's time_unit, and the fault entry for the sigma unit.
   * - R7
     - alterparam persists across resets, and tt with mc_mm_switch=1 equals tt_mm, so a switch dropped from one of two places is masked by the other. A deck writer that refuses to render stops the build, which is no catch.
     - High
     - The switch is set only in the per-sample commands, and the value check lives in the validation step, outside the build path.
     - ``deck::sample_commands`` is the only place that sets the switch (unit test). The writer gives identical samples a sigma of zero rather than stopping, so the dropped switch reaches the checks. The fault entry ``mismatch_switch_dropped`` drops the switch there, and the sigma check reports every comparison of clkbufkapwr_1 as a miss. ``tests/sigma_reference.rs`` shows that ``tt`` with the switch and the ``tt_mm`` section of the reference draw the same mismatch for a seed (within 0.069%, where two seeds differ by 6.8%).
   * - R8
     - A closed latch has no defined DC state. With D low, 31 of 40 samples start with Q high, so the SLEEP_B to Q edge is missing and the stage stops.
     - High
     - Every latch transient writes the stored state with the stimulus first and checks Q before each measured edge. The leakage states are set the same way.
     - ``tests/latch_states.rs``: on the seeds of samples 1 to 40, all six states and both arcs at 0.1 ns and 5 fF start from the intended Q, and an enable arc that expects the wrong first rail is refused. Unit tests of the enable crossings on a missing edge and a wrong start, of the data arc found on the open states alone, and of the settled power and the state's rail. The sigma reference checks Q at its rail before each measured edge with its own ``.measure`` (``tests/sigma_latch.rs``).
   * - R9
     - One criterion ("Q takes the new value") for both setup and hold puts hold near minus setup, about 100 ps optimistic at the kit's (0.01, 0.01) point.
     - Medium
     - Hold has its own criterion. It passes when Q keeps the stored value with no glitch above 10% of the swing.
     - Unit tests in ``src/cell/constraints.rs``: a hold glitch of 0.1 of the swing plus and minus 1 uV, setup delay growth just inside and past 10%, and the bisection in both orders and on brackets with no boundary. ``tests/latch_constraints.rs`` at (0.5 ns, 0.5 ns): each value passes and fails one resolution toward the violation. On the 3 x 3 grid at tt setup plus hold is positive at every point, 9.4 ps to 88.8 ps, so hold is never minus setup (``tests/latch_constraint_grid.rs``, run with ``--ignored``). signoff's arcs check runs the cell at each setup, hold and pulse width and 30% short of it.
   * - R10
     - A 20 ps time-step cap at 1.5 ns slew and 0.5 fF on clkbufkapwr_1 gives rise transition 2.4 ps (6.6%) high, beyond 5% or 2 ps.
     - Medium
     - The maximum step is one twentieth of the shorter of the input ramp and the nominal output transition, held between 0.5 ps and 20 ps.
     - The rule is now the fine step that a run falls back to when an edge leaves its window, and both the nominal runs that build the grid and the samples take the schedules of row C9. ``tests/bench_step.rs`` holds those schedules to a fixed 0.5 ps step at 1.5 ns and 0.5 fF and at two other points of every arc of clkbufkapwr_1 and isobufsrc_1 (worst difference 0.008 ps at this point). signoff arcs pick their own points.
   * - R11
     - Refinement to half the bound grows isobufsrc_1 to 11 x 11 points. With three full corners and full candidates, CI needs about 465 core-minutes, four times the budget.
     - High
     - The target is 80% of the bound, with at most eight points an axis. CI runs tt in full, ss and ff nominal with LVF on two cells, and candidates at fixed points. ``make all`` builds the rest. That rest is now committed with the digest of its inputs rather than listed in ``signoff/pending`` (row C19).
     - CI wall time on 2 cores, measured and entered in the README.
   * - R12
     - Every fault copy reran a whole Monte Carlo, because one command wrote both the samples and the Liberty.
     - Medium
     - ``igrav liberty`` writes the Liberty from ``samples.csv``, so a writer fault reruns only that step.
     - Time of the signoff faults check for the two writer faults.
   * - R13
     - A 30% sigma change (mismatch_factor 1.3) lies inside the unpaired F interval [0.69, 1.45] for 50 against 50 samples, so the report lists no arc as moved.
     - Medium
     - Candidates on the baseline's seeds use the Pitman-Morgan test on the paired samples.
     - Not built yet (``project:report:options``, ``project:report:model_revision``). A report case with mismatch_factor 1.3 will cover it.
   * - I1
     - An arc that misses the sigma check loses its sigma tables but keeps its NLDM tables, and OpenSTA in POCV mode then takes its sigma as zero without a warning. The same happens at ss and ff, where CI writes LVF for two cells only. A pytest that reads only the tables present still passes.
     - High
     - The writer refuses to write a cell that lacks the full sigma set, and pytest requires the full set on every written delay arc. A cell whose arc misses the sigma check is left out of the library and listed by name.
     - pytest on the written Liberty (``test_liberty_readback.py``). The case was shown in OpenSTA 3.1.0 with ``set_pocv_mode normal``: clkbufkapwr_1 A to X at 0.1 ns and 7.5 fF read 141.1 ps with the written sigma tables and 125.5 ps, with no warning, with them removed. A cell listed in ``signoff/pending`` with a sigma miss is left out of the merged library by the Makefile, and the sigma check fails if it is still there.
   * - I2
     - No cell baseline survives a kit update in place. The cell samples lie in ``build/``, so CI rebuilds the baseline from the new files and the revision case compares two installed sets. No arc is listed as moved, and the paired variance test has no old samples to run on.
     - High
     - The baseline samples of the report's fixed arcs and points are committed under ``baselines/`` with their seeds, slews and loads, and each new run is compared with them.
     - Not built yet (``project:report:cell_baseline``).
   * - I3
     - A revision that halves the mismatch and keeps the means lowers the quadratic part of the score from about 0.5 to 0.125, while the log-determinant of the baseline stays. The score improves and no drift is reported. Losing the mismatch entirely scores better still.
     - High
     - A two-sided paired variance test is run per device metric, and drift is reported when either that test or the score fails.
     - ``tests/drift.rs`` (``halved_spread_is_caught_by_the_variance_test_alone``: halving the spread of all four metrics scores 3.05 against a threshold of 3.92, and the variance test flags it) and ``tests/variance.rs`` (just inside and past the critical value, the larger variance on either side).
   * - C1
     - A session end crashed with SIGSEGV in 2 of about 30 ends (once in the parent, once in a worker), and the whole cell run was lost. The faults were instruction fetches from unmapped memory on a thread stack. libngspice was unloaded when the session dropped, while its background thread, which reports its end just before it returns, was still running.
     - High
     - libngspice is opened once a process with RTLD_NODELETE and never closed, and ngSpice_Init runs once. A session close polls ngSpice_running until the background thread has ended, destroys the plots and removes the circuits, so that the next session starts clean. Each plot is also destroyed as soon as its vectors are read, which took a worker's peak memory from about 278 MB to 92 MB.
     - ``tests/session_cycles.rs``: 40 rounds of open, a short transient and close in the test process, and the same in four child processes at once, each round giving the same crossing time to the bit. Because the crash happened on the kit's model library, three more rounds in the test process and one in a fifth child load that library, take the operating point of one nfet_01v8 at nominal and at seed 3, and must give the same currents to the bit.
   * - C2
     - A worker killed with SIGKILL gave ``Monte Carlo failed: worker 1:`` with no reason, about 60 s later, because the parent waited on the workers in order. The samples of the workers that had finished were thrown away.
     - High
     - The parent polls every worker, stops the others at the first failure, and names the exit status or signal with the last lines of the worker's log. A finished worker keeps its samples with a record of its range and a digest of the program, its arguments, the setup, deck, configuration and model library files, and a rerun reuses a range whose record matches.
     - ``tests/workers.rs`` with a fake worker that is killed or fails, and a SIGKILL of a real worker of clkbufkapwr_1, reported 0.1 s after the kill, with the finished range reused by the rerun.
   * - C3
     - The p devices of the device bench had their source at VDD. ngspice then resolved the source current only in steps of 4.3e-19 A, and on pfet_01v8_hvt at ff (Ioff about 3e-17 A) SS spread by 3.1 mV/dec over the samples against 0.06 mV/dec at tt. The batch check agreed within its bound, because both decks take the same instance lines and so the same error.
     - Medium
     - The p devices are mirrored below ground, with source and body at 0 V, drain at -VDD and the gate at minus the swept value. The SS spread of pfet_01v8_hvt at W = 0.42 um and ff fell to 0.006 mV/dec.
     - Unit test of the instance lines in ``src/device/deck.rs`` (source and body of a p device at node 0), and the ff summary of ``make devices``.
   * - C4
     - With at most eight points an axis, two arcs stayed outside the bound between grid points, where signoff's direct runs did not probe. On clkinvkapwr_1 the last load interval (47.5 to 217 fF) was never split, and the fall transition at 1.097 ns and 101.6 fF read 734.1 ps against 690.6 ps simulated (6.3%). On isobufsrc_1 the SLEEP to X fall delay at 1.097 ns and 0.93 fF read 37.73 ps against 40.86 ps (7.7%, 3.13 ps). That delay falls from 49.2 ps to 6.3 ps as the slew goes from 0.43 ns to 1.5 ns, because X starts to fall before SLEEP reaches 50% at small loads.
     - Medium
     - The refinement rule and its 80% target are kept, and each axis may grow to ten points. clkinvkapwr_1 then grows to 9 x 9 and isobufsrc_1 to 10 x 8, with no grid miss (a run with a limit of twelve stopped there too). The Monte Carlo of isobufsrc_1 took 293 s with three workers.
     - ``tests/python/grid_check.py``, run by pytest, holds every recorded grid miss to 5% or 2 ps and requires a cell with such a miss to be listed and left out (none on the five cells at tt; on the eight-point build it reports the eight points above and fails). Unit tests in ``test_grid_check.py`` take cases just inside and past 5% and 2 ps.
   * - C5
     - The sigma check added its 0.5 ps floor to the F interval instead of taking the wider of the two. In a run of the check at tt with every written late sigma doubled, inputiso1p_1 A to X cell_rise late at its first unseen point read 4.41 ps against a reference of 2.25 ps. That ratio of 1.965 lies outside [0.52, 1.778], and the point passed, because 1.778 x 2.246 ps + 0.5 ps = 4.49 ps.
     - High
     - The floor is a least width. A point passes between min(lower ratio x reference, reference - 0.5 ps) and max(upper ratio x reference, reference + 0.5 ps), and the units of the bound count to those limits. The report gives the least scale of every late cell_rise sigma that the check catches, and it names its commit and any uncommitted changes. ``make sample`` refuses a tree with uncommitted changes.
     - Unit tests in ``test_sigma_check.py``: just inside and past each limit with the ratio bound and with the floor governing, 0.4 ps past the ratio bound on each side as a miss, the inputiso1p_1 point above as a miss, the caught scale on a hand-made case in both orders and on the one-cell case, and the commit and the refusal of a changed tree.
   * - C6
     - A worker killed with SIGKILL lost every sample of its range that it had finished, because the record of the whole range, written at its end, was the only checkpoint. A rerun with another ``--jobs`` also ran every range again, since the ranges no longer matched their records.
     - Medium
     - Each sample is kept as soon as it is measured, in the run's ``finished`` folder. Its table and then its record are each written under a temporary name and renamed, so a killed worker leaves whole samples only. A rerun reuses every sample whose record matches the digest, removes the rest and stray temporary files, and shares only the missing samples among its workers. The rows are gathered in sample order. The sigma reference keeps its samples only when every arc deck of a worker's share has run, because each arc deck is one ``ngspice -b`` run over the whole share, so a kill there still loses that share.
     - ``tests/workers.rs`` with a stand-in worker that kills itself with SIGKILL at sample 25 of its samples 18 to 34. The failure names samples 1 to 24 and 35 to 36 as kept, the rerun runs only the other 24 samples with three or two jobs, and its ``samples.csv`` equals that of a clean run byte for byte. A garbled table, a record with a wrong row count, a table without its record and a stray temporary file each make only that sample run again. A run of clkbufkapwr_1 at tt with 12 samples and two workers, with worker 1 killed by SIGKILL after sample 8, kept samples 1, 2, 7 and 8, and the rerun with three workers gave a ``samples.csv`` with the same SHA-256 as a clean run. A sigma reference of the same cell with 12 sample records removed reran those 12 and wrote the same table.
   * - C7
     - ``igrav device-worker`` with its stdout closed, as when the parent has died, panicked with "failed printing to stdout: Broken pipe (os error 32)" and a backtrace after its deck had loaded, ended with status 101 and kept no sample.
     - Medium
     - A worker keeps each sample before it reports it on stdout. A closed pipe ends the worker with status 1 and one line in its log that names the last kept sample and the folder that holds it. A sigma reference worker stops reporting and runs its decks to the end, because ngspice runs every sample of a deck anyway.
     - ``tests/workers.rs`` runs ``igrav device-worker`` on samples 1 to 3 with ``RUST_BACKTRACE=1``, once with its stdout read and once with it closed at the start. The second run keeps sample 1 only and logs the message with no panic or backtrace. A sample past the setup's seeds and a garbled sample list fail before any sample is kept. A unit test hands a closed pipe to the report of a sample. Killing the parent ``igrav cell`` of clkbufkapwr_1 with SIGKILL ended both workers after their next sample with that message, and samples 1, 2, 7 and 8 were kept.
   * - C8
     - With ``RUST_BACKTRACE=1`` set, as on the build machines, ``igrav cells`` on a configuration with ``samples = 3`` printed its message and then a stack backtrace of eleven frames.
     - Low
     - ``igrav`` prints ``error:`` followed by the message and its causes, and exits with status 1. A panic, which is a bug, keeps its backtrace.
     - ``tests/user_errors.rs`` runs ``igrav`` with ``RUST_BACKTRACE=1`` on a configuration with too few samples, on the kit ``nokit``, on a garbled file and on a missing one. Each must print its message alone and nothing on stdout.
   * - C9
     - ``tran`` held the finest step of a transient over its whole window. On clkbufkapwr_1 at tt the point at 0.01 ns slew and 113 fF ran 28,520 time points at 0.5 ps over 14.2 ns, a quarter of a sample, and a sample took 102,095 time points (isobufsrc_1 340,858). A 20 ps step everywhere is wrong instead: at 1.5 ns and 0.5 fF it made the rise transition 4.2 ps (11%) high.
     - High
     - The ngspice sync callback cuts each step to the schedule of its point. An input ramp takes a twentieth of its slew and an output edge a fortieth of the faster output transition, inside a window from the pilots' spread (row D1). Elsewhere the step is 20 ps. A fortieth replaced a twentieth because a twentieth put clkbufkapwr_1 A to X at 0.01 ns and 113 fF 0.53 ps (0.102%) from the fixed step and isobufsrc_1 SLEEP to X at 0.43 ns and 11 fF 0.13 ps (0.106%) from it. A sample now takes 38,618 time points on clkbufkapwr_1 and 151,390 on isobufsrc_1. The nominal runs that build the grid probe each point on the 20 ps step and take their edges with windows of one swing and 40 ps around the probed edges, which halved the nominal phase (isobufsrc_1 from 57 s to 28.5 s of transients).
     - ``tests/bench_step.rs``: at three points of every arc of clkbufkapwr_1 and isobufsrc_1 the nominal sample and samples 1 to 5 agree with a fixed 0.5 ps step within 0.1 ps or 0.1%, the larger (worst 0.451 ps on a delay of about 518 ps, clkbufkapwr_1 at 0.01 ns and 113 fF). Unit tests of ``limit_step`` and of the schedule by hand for a buffer and an inverter, with the faster transition in either order.
   * - C10
     - With a sync callback registered, ngspice 45 cuts a step that passes the stop time to end 1.1 minimum steps short of it. That is more than the 100 units in the last place within which it takes the run as ended, so the next step fails as too small. clkbufkapwr_1 A to X at 0.01 ns and 1.94 fF stopped with "Timestep too small; time = 4.5962e-10, timestep = 6.25e-25", a plain transient with no schedule.
     - High
     - Every transient passes its stop time to the callback, and a step that would reach the last billionth of the run lands 16 units in the last place short of the stop time instead, which ngspice takes as the end. A transient therefore ends those few units short of its stop time, and ``tests/session.rs`` integrates its RC charge to the last time point.
     - Unit tests of ``land_step`` (far from the stop, onto and past it, just outside the landing zone) and of reading the stop time from a ``tran`` line, garbled lines included. Every transient of the five cells at tt runs through it in ``make lib``.
   * - C11
     - ``igrav drift baselines/tt.json build/devices/tt/C/samples.csv`` on seeds 7001 to 7050 stopped with "candidate sample 1 has seed 7001, the baseline's has seed 1". Only reruns on the baseline's own seeds could be judged, although the threshold was derived for a set on other seeds.
     - High
     - A candidate on the baseline's seeds gets the paired tests, one on seeds that set A does not hold gets Welch's test and the F interval, and one that shares only some of set A's seeds is refused. The report says which tests ran.
     - ``tests/drift.rs`` (other seeds unpaired, a shared seed refused, Welch and F bounds just inside and past in both directions) and the gate ``tt_set_c`` (seeds 2001 to 2050, steady) in ``make drift``.
   * - C12
     - With vth0 of ``nshort_model.48`` raised by 3 mV in a copy of the model library, every paired Vt moved by 3.03 to 3.08 mV, but the score moved from 4.901 to 4.903 and from 4.636 to 4.639 against thresholds of 5.092 and 4.900, so nothing drifted. +30 mV was still steady on W = 0.42 um.
     - High
     - On paired samples each metric's mean difference is held to the larger of three standard errors of the paired differences and the metric's floor.
     - The gate ``nshort48_vth0_plus3mV`` in ``make drift``, on a copy built by ``igrav model-revision`` under ``build/``, must flag exactly the sizes that select that card (nfet_01v8 at W = 0.42 and 0.52 um, +3.055 and +3.041 mV against the 1 mV floor), and ``tt_reltol_1e-4`` must stay steady. Unit tests in ``tests/means.rs`` and ``tests/drift.rs``.
   * - C13
     - Set B's samples were not stored, so a baseline whose s_BA and threshold were both raised by 100 loaded without a word.
     - Medium
     - The baseline stores set B's samples, and s_BA and se_BA are recomputed from them on reading. A difference refuses the file.
     - ``tests/drift.rs`` (s_BA or se_BA raised by 100, one sample of set B edited, a seed of set B changed, set B missing).
   * - C14
     - The device sizes were written out in ``config/igrav.toml``. pfet_01v8_hvt at W = 0.84 um, used in clkinvkapwr_1, was missing, while 11 of the 17 sizes were of kinds that no lpflow cell uses.
     - Medium
     - The sizes are read from the kit netlists of the configured cells, and the kinds that the specification names are measured at every W and L of the same polarity. A size with no model bin stays on the not-built list and in ``signoff/pending``.
     - ``tests/device_plan.rs`` (the five cells give 14 sizes with pfet_01v8_hvt at 0.84 um, the latch adds special_nfet_01v8 and two sizes without a bin) and ``tests/device_pending.rs`` (the pending rows equal the tt plan's sizes without a bin).
   * - C15
     - ``baselines/tt.json`` named every model file by its absolute path on the machine that wrote it, and missed the ``libs.ref`` files that the corner files include. ``igrav drift`` needed ``config/igrav.toml`` although it read nothing from it, and with its arguments swapped it said only "expected value at line 1 column 1".
     - Low
     - The model library is stored as ``$PDK_ROOT/...``, the files of its folder relative to it, and every file that the section includes from outside it as well. ``igrav drift`` reads no configuration and names the file and what it expected.
     - Unit tests in ``src/kit/provenance.rs`` and ``tests/drift_command.rs`` (swapped arguments, a missing configuration).
   * - C16
     - A ``samples.csv`` of ``igrav devices`` whose last row was cut inside its final number, with no newline after it, was read without a word. SS 85.72 mV/dec became 8, which changes the drift verdict of that size. Cell samples, the sigma reference and kept samples were read the same way.
     - Medium
     - Every file that igrav writes ends with a newline and is renamed into place whole. One reader, ``samples::read_written``, refuses a file whose last line has no newline and names the file and the line. The cell, device, drift, checkpoint and baseline readers use it, and ``lvf.whole_text`` does the same for the pytest readers, the reference figures included.
     - ``tests/cut_files.rs`` and the pytest cases on the files in ``tests/cases/cut/`` (cell samples, device samples, sigma reference and a checkpoint record, each cut inside its last number). Each CSV with its newline put back reads the cut number, so the newline is the only sign of the damage. A baseline cut inside its last number in ``tests/drift.rs``, a cut record in the unit tests of ``src/workers.rs``, and a cut reference and a cut file of reference figures in ``test_sigma_check.py``.
   * - C17
     - A kept ``sample-N.csv`` whose values were edited after it was written was reused on the next run without notice, because only its row count was checked.
     - Medium
     - The record holds the SHA-256 of the deck, the seed, a SHA-256 of the point list and a SHA-256 of the table's bytes, beside the digest of the program, its arguments, the setup, the configuration and the model files. On reuse each is checked, and a sample that differs is simulated again, with its number and the reason in the log.
     - ``tests/workers.rs``: with the stand-in worker an edited value, a table cut inside its last number and then a changed deck run exactly those samples again, and the table equals that of a clean run byte for byte. ``igrav devices`` on the four sizes of clkbufkapwr_1 with four samples, with a value of sample 2 edited and then ``devices.gmin`` changed, runs both again and matches clean runs. A clkbufkapwr_1 cell run and its sigma reference with checkpoints 3 and 2 edited ran only those again and wrote the same tables.
   * - C18
     - ``baselines/tt.json`` stored the nominal point of each size, which nothing read or checked, so a file whose nominal Vt was raised by 100 mV was accepted.
     - Low
     - The nominal point is no longer stored, because it cannot be recomputed from the stored samples. The 14 entries were removed from ``baselines/tt.json`` and the rest of the file is unchanged byte for byte. A file that still holds ``nominal`` is refused as an unknown field.
     - ``tests/drift.rs``: ``nominal`` as stored and raised by 100 mV are both refused, and the committed baseline is read and written back byte for byte.
   * - C19
     - A cell or corner that CI does not rebuild stood in ``signoff/pending``, which blocks every release, and the sigma reference took 373 s of a CI run on two cores for five cells. The fault copy ``isobufsrc_length_doubled`` reran the whole Monte Carlo of that cell (228 s), while signoff's arcs check, which catches it, reads the nominal tables alone.
     - High
     - Every cell file and every reference's figures per point are committed by ``make all`` with the SHA-256 of their inputs (bench and writer sources, deck templates, configuration, netlist, kit Liberty, the section's model files and the ngspice release). ``igrav liberty`` refuses samples whose recorded bench digest differs from the one now. CI rebuilds the fixed lists ``library.fresh_cells`` and ``library.fresh_references``, signoff's ``[[rebuilt]]`` holds each rebuilt file to its committed copy, and the libraries are merged from fresh and committed files. The fault copy builds its cell with ``NOMINAL_ONLY``, which runs the nominal phase alone and writes nominal tables with no LVF.
     - ``tests/committed_files.rs`` recomputes the digest of every committed file and fails on a stale, missing or stray one. ``tests/cell_lists.rs`` holds the ``[[rebuilt]]`` entries to the fixed lists (an entry missing, extra, repeated or with its paths exchanged fails). Unit tests of the digest parts and of the digest line in ``src/inputs.rs``, of the recorded digest (missing, stale, garbled) in ``test_hand_sigma.py``, and of the nominal-only writer in ``tests/liberty.rs``. The fault entry ``isobufsrc_length_doubled`` is caught by signoff's arcs check on the nominal-only copy.
   * - C20
     - A size on the edge of two model cards was read by the bench's own bin rule as the first matching card, while ngspice 45 takes the later one. pfet_01v8 at W = 1.0 um was read as ``pshort_model.32`` and simulated with ``.40``, and W = 0.55 um as ``.40`` and simulated with ``.48``. A revision with vth0 of ``pshort_model.40`` raised by 3 mV drifted pfet_01v8 at W = 0.79, 0.84 and 1.0 um (paired Vt -2.72 mV each), while ``--expect-bin pshort_model.40`` expected W = 0.79 and 0.84 um only.
     - High
     - The device bench takes each size's card from ngspice's ``show`` output after the deck is loaded, refuses a cut, garbled or missing answer, and records the cards in ``run.json``, from which ``--expect-bin`` and ``device-check`` read them. A size with no card is found from ngspice's "could not find a valid modelname" message. The project's own bin rule is removed.
     - ``tests/device_bins.rs`` (the cards at W = 0.52, 0.55, 0.84, 0.99, 1.0 and 1.01 um, W = 0.36 um refused, ``show`` on a missing instance), unit tests in ``src/device/cards.rs`` of garbled ``show`` output and refusals, and ``tests/drift_bins.rs``: the ``pshort_model.40`` revision drifts exactly the sizes that take that card (W = 0.55, 0.64, 0.79 and 0.84 um in the kit's compatibility mode, row C34), and ``--expect-bin pshort_model.39`` is refused because no size takes that card.
   * - C21
     - The cell bench file held the time-step schedule, its windows and the rerun decision beside the transients, 1451 lines in all.
     - Low
     - The schedule is in ``src/cell/schedule.rs`` with its unit tests, and the bench is 1141 lines.
     - The Liberty of clkbufkapwr_1 and isobufsrc_1, their ``samples.csv`` and ``setup.json``, and the output of ``tests/bench_step.rs`` were byte-identical before and after the move.
   * - C22
     - At 0.5 ns and 1.5 ns related transition the narrowest SLEEP_B pulse whose ramps run rail to rail (0.833 ns and 2.5 ns) already passes, so a bisection between it and a wide pulse has no boundary and stops the stage.
     - Medium
     - The floor is simulated first and written when it passes. The bisection runs only when the floor fails, and a bracket whose ends agree is an error.
     - ``tests/latch_constraints.rs``: the floor passes at 0.5 ns for both D edges, and the pulse at 0.01 ns is bisected to 56.4 ps and 167.2 ps, failing one resolution narrower.
   * - C23
     - The sigma check matched figures by pin, related pin, output edge and quantity only, so a reference or bench figure taken from the wrong related edge (Q fall of SLEEP_B to Q from a falling SLEEP_B) was compared as if it were right. ``lvf.delay_timings`` also refused every constraint group, so neither the read-back nor the check could run on a library that holds the latch.
     - High
     - Each output edge is matched with the related edge that its timing type and sense give, and a combinational non_unate group fails. Constraint groups are read by their own rules, and another unknown timing type still fails.
     - ``test_sigma_check.py`` (a one-cell latch case passes, exchanging the two output edges of SLEEP_B to Q gives 32 misses, a falling-SLEEP_B label is refused by name) and ``test_lvf_checks.py`` (constraint groups read back, an unknown type refused).
   * - C24
     - A latch level or leakage state whose Q contradicts the open latch (for example D&SLEEP_B&!Q), and a non_unate arc measured like a unate pulse (rise from rise and fall from fall), were written without a word.
     - Medium
     - The latch state is taken from the Q in ``when`` and checked against data_in while enable is high, each of the kit's six states needs exactly one level and one leakage row, and a non_unate arc must take both output edges from one input edge.
     - ``tests/liberty_latch.rs`` (``levels_follow_the_stored_state``, ``enable_arc_edges_must_agree_with_the_kit`` and the refusals of missing and extra states).
   * - C25
     - The closed states of the latch, held static for the leakage, rang at about 0.8 uW in the supply power on the trapezoidal rule once the steps grew long, against about 8 pW of leakage.
     - High
     - Those transients alone run on Gear integration, the trapezoidal rule is set back after them, and the power at the end must agree with the power halfway through the 1 s hold within 0.1%.
     - Unit test ``settled_power_just_past_a_thousandth``; ``tests/latch_states.rs`` (a 2 s hold moves no closed-state power by more than 5e-5); the Monte Carlo's nominal repeat equals the nominal phase, which ran after the Gear transients.
   * - C26
     - The card of special_nfet_01v8, the latch's pass device, could not be read: its name (``sky130_fd_pr__special_nfet_01v8__model.1``) fills the 21-character column of ngspice's ``show`` and is cut, so ``igrav devices`` stopped once the latch joined the cells.
     - High
     - A cut name is completed from the limits that ngspice gives for the card it took (``showmod <instance> : lmin lmax wmin wmax``). Exactly one card of the section's model files must carry those limits under the cut name, or the run fails.
     - ``tests/device_bins.rs`` (special_nfet_01v8 at W = 0.36 um and on its cards' shared edge at 0.39 um take ``__model.1``) and unit tests in ``src/device/cards.rs`` (garbled ``showmod`` output, limits just inside and past a part in a million, a card without its limits).
   * - C27
     - The sigma reference took the settled level of both output edges at its first crossing from the start of the run. On inputiso0p_1 SLEEP to X at 18.7 ps and 1 fF a glitch of the first edge crossed the second edge's settled level at 84 ps, before the second edge starts at 392 ps, so the proof that the window is long enough proved nothing there. A check that the settled time lies after its input edge, added with the latch, stopped the reference on it.
     - Medium
     - The second edge's settled level is taken at its last crossing, after which nothing in the run moves the output, and the settled time must lie after its input edge starts and before the next change.
     - Unit tests of the measure lines in ``src/sigma/deck.rs`` (first edge ``=1``, second edge ``=last``) and of the settled time just inside and past both ends in ``src/sigma/output.rs``; the references of every cell at tt in ``make all``.
   * - C28
     - The latch's constraint tables could be doubled, exchanged between rise and fall or between setup and hold, or left out, and still be written, because signoff judges them at one grid point only and the writer holds no value to a criterion.
     - High
     - Setup and hold of both D edges at (0.5 ns, 0.5 ns) and the pulse at 0.01 ns are run through an ``ngspice -b`` deck of the project's own at the written value plus and minus four bisection resolutions, with the plan's criteria written again in Python. The pulse at 0.5 ns must be the floor, and the floor must pass.
     - ``tests/python/test_hand_latch.py`` and ``test_latch_criteria.py`` (the criteria on synthetic waveforms just inside and past each limit). A run of 26 altered copies of the library (each constraint doubled, rise and fall or setup and hold exchanged, a sign flipped, a group deleted, and the leakage and capacitance faults) was caught in every case.
   * - C29
     - The sigma reference gave the output 250 ps plus 60 ps/fF to settle after each input ramp, a rule made at tt. At ss the A to X fall of inputiso1p_1 takes 233 ps at 0.01 ns and 0.5 fF, and sample 189 (seed 5189) at 18.7 ps and 0.97 fF had not reached 2% of the supply when the run ended, so the reference stopped on its settled measure.
     - Medium
     - The settle time is the longer of that rule and twice the bench's largest nominal delay plus transition of the arc, over both output edges, at the four grid points around the point. The settled measure still proves every window.
     - Unit tests ``settle_takes_the_longer_of_load_rule_and_edges`` and ``edge_times_must_match_the_points`` in ``src/sigma/deck.rs`` and ``edge_time_is_the_longest_around_the_point`` in ``src/sigma/mod.rs`` (unequal corners with the longest on either edge, a point off the grid, a missing or repeated row). The references of every cell at tt, ss and ff in ``make all``.
   * - C30
     - With the library written at ss and ff, CI characterises two cells at each of them and takes the other four from their committed files. The sigma and grid checks read every configured cell, so at ss they stopped on the first committed cell (``build/cells/ss/...clkbufkapwr_1/bench.json: no such file``). A row ``project:sigma_check:CELL`` also left its cell out at every corner at once.
     - High
     - ``IGRAV_SCOPE`` (``fresh`` by default, ``all`` in ``make all`` and ``make sample``) chooses the cells whose samples a check reads, from ``library.fresh_cells`` of the corner or from ``cells.names``. Rows are keyed ``<corner>/<cell>``, each check reads its own corner's rows, and the Makefile leaves a cell out of that corner's library only. A row of a cell not checked in the run is kept and its cell stays out. ``make all`` runs the sigma, grid, read-back and hand checks on every cell.
     - ``test_lvf_checks.py`` (each scope, a garbled value, a corner outside ``library.corners``, a garbled or missing configuration, rows read per corner, garbled rows by line, and the Makefile's ``left_out`` against ``lvf.left_out`` on ``tests/cases/scope``), ``test_sigma_check.py`` and ``test_grid_check.py`` (another corner's rows ignored, a kept row with its cell left out, a row of a checked cell without a miss, an unlisted fresh miss). On a build holding only the fresh cells at ss the old checks stopped and the new ones ran (96 comparisons, no miss).
   * - C31
     - ``test_hand_edges.py`` ran the inverter's deck at the middle grid point, where a swap of rise and fall must show. At ff that point (0.229 ns, 11.7 fF) has transitions 1.51 ps apart against the 1.92 ps needed, so a swapped pair could have passed and the test stopped.
     - Low
     - The test takes the grid point whose weaker pair lies furthest apart in units of its bound, from the written tables.
     - ``test_clearest_point_takes_the_weaker_pair`` (unequal margins with the tables exchanged) and the deck run on clkinvkapwr_1 at tt, ss and ff.
   * - C32
     - The sigma plan wrote its simulator options (``option reltol=...``) ahead of the first ``reset``, and ngspice returns the options to the deck's own at every ``reset``, so a candidate under changed options ran with the defaults. A deck of a diode and an RC with ``option reltol=1e-7 method=gear`` before ``reset`` took 68 time points, the same as with no option, and 287 with the option after ``reset`` or as an ``.option`` card. The unit test held the wrong order.
     - High
     - The options are written after every ``reset``. ``alterparam`` stays ahead of the first draw, because it persists across resets (row R7).
     - ``parameters_precede_the_first_draw_and_options_follow_every_reset`` in ``src/sigma/deck.rs`` (two samples, no option before the first reset).
   * - C33
     - Row D5 estimated the revision's effect on the arcs from the drive term alone. At 1.5 ns input slew and 0.5 fF the copy with vth0 of ``nshort_model.48`` raised by 3 mV moved the input-rise delays of all six cells by +3.0 to +4.1 ps, 1.7 to 6.0 units of the 1% or 0.5 ps bound, because the slow ramp (2.5 ns full swing, 0.72 mV/ps) reaches the shifted switching point of the first stage later. 3 mV over 0.72 mV/ps is 4.17 ps. The paired test also found four sigmas of clkinvkapwr_1 at 217 fF (103 to 146 ps in the report's run in the kit's compatibility mode) up by 0.82 to 1.34 ps, past the 0.5 ps floor at under 1.2%.
     - Medium
     - The hand estimate of the report is the larger of the drive term, 1.3 x dV / (supply - 0.45 V) x delay, and the trip-point term, dV x full input ramp / supply, and both are printed beside every nominal delay. The revision's cell case stays reported, and only its device sizes are gated.
     - The case ``cells_nshort48_vth0_plus3mV`` of ``reports/regression.md`` (10 of 192 figures past their bound, the largest +6.01 units on clkinvkapwr_1 A to Y fall at 1.5 ns and 0.5 fF, against a trip-point estimate of 4.17 ps or 8.3 units).
   * - C34
     - Decks ran in no compatibility mode, not the kit's ``hsa``, so at ff rising edges through the 1.0 um pfet_01v8_hvt took another card and came out slow.
     - High
     - Every ngspice run sets the kit's mode, and fails without it.
     - ``tests/python/test_kit_mode.py``
   * - C35
     - Between grid points the bilinear setup and hold can lie on the unsafe side: tt hold_falling, D falling, 0.0707 ns on both pins, fails.
     - Medium
     - Not mended; the README claims the safe side at grid points only.
     - None yet.
   * - C36
     - tt clkinvkapwr_1 A to Y early fall_transition sigma inside an inner interval is written 3.57 ps against 1.99 ps.
     - High
     - The grid grows where centre sigma misses its interpolation, and the check adds turn points.
     - ``test_sigma_between.py``, the sigma check.
   * - D1
     - clkbufkapwr_1 A to X rise at 1.5 ns and 0.5 fF has a nominal delay of 63.1 ps and a late sigma of 58.1 ps. A window ending at the nominal edge plus 1.5 transitions (55 ps) loses about 8 of 50 samples, and voiding them stops the cell on every run with fixed seeds.
     - High
     - Each window reaches six spreads from the pilots and one output swing to each side of the nominal crossing. A sample whose slew crossings are not inside the window, half a swing clear of its ends, is simulated again with the fine step throughout, and the reruns are counted in ``bench.json``. A crossing still missing voids the sample.
     - ``tests/bench_step.rs`` at the slowest slew and smallest load (and two other points) of every arc of clkbufkapwr_1 and isobufsrc_1, samples 1 to 5 against a fixed 0.5 ps step, and a window placed ahead of its edge, which must be run again and give the fine-step result. The Monte Carlo of the five cells at tt ran with no rerun in the CI run of the README (``bench.json``). Unit tests of the window test with the slew crossings in either order and just past each end.
   * - D2
     - With nothing changed and a candidate on other seeds, a threshold of s_BA + 3 se_BA holds for one size, but every size of a corner is judged at once, and Welch and F tests at 99% each would be about 38 independent tests over 19 sizes, a false drift in about 32% of runs, frozen by the seeds. Eight fresh sets showed the spread of the score at about 2.1 se_BA, not sqrt(2) se_BA.
     - High
     - The score, mean and variance tests of all sizes of a corner form one family at 1%. Each size counts five tests (the score, and for means and variances one for Vt, log10 Ioff and Ion together and one for SS), and each test runs at 1% over their number. The score test takes the candidate's own standard error into its bound, because the per-sample scores are heavy-tailed and set B may hold no tail sample.
     - The gate ``tt_set_c`` (set C, seeds 2001 to 2050, steady) in ``make drift``, and the false drifts over ten fresh sets (seeds 3001 to 3500) in ``reports/drift.md``: 0 of 10 sets in the run of the README.
   * - D3
     - The kit is updated in place and only the special_nfet_01v8 ss model file changes. Only the latch uses that device, and CI rebuilds it at one corner. A digest of the bench sources does not move, so the committed libraries of the other corners keep the old latch tables. A change to the Liberty writer escapes the same way.
     - Medium
     - The digest of a committed cell file covers the bench and writer sources, the deck template, the configuration, the netlist, the corner's kit Liberty, every model file that the corner's section reads and the ngspice version (row C19).
     - ``tests/committed_files.rs`` recomputes the digest of every committed file at tt, ss and ff. ``tests/kit_update.rs`` links a copy of the kit, edits vth0 of the special_nfet_01v8 model file of ss and then of ff, and requires the committed cell files of that corner alone to go stale.
   * - D4
     - Recomputed from the measured figures, the CI scope came to about 135 to 160 core-minutes before the windowed step, 67 to 80 minutes on two cores. ss and ff for every cell kind is four to six cell runs, not two, and the sigma reference was left at full cost.
     - High
     - The windowed step (row C9) comes before the latch and the corners, and their fixed lists are sized from measurement after it, to under 55 minutes on two cores. What CI does not rebuild is characterised by ``make all`` and committed with the digest of its inputs (row C19), and CI merges it and judges it with ``signoff run``. It is not a row of ``signoff/pending``, which would block every release.
     - CI wall time on two cores in the README: 1634 s (27.2 minutes) on a fresh clone of commit "Refresh the Liberty sample and the sigma check report from the windowed step", against 2212 s on the commit before the change, run alike at the same time. The five cell runs fell from 1001 s to 470 s and the fault entries from 513 s to 335 s, while the sigma reference stayed at 355 s. After the drift repairs (set C, ten fresh sets and the model revision added to the device stage) it was 1782 s, with the device stage at 140 s. With the library at tt, ss and ff (six cells fresh at tt, two at ss, two at ff, and four references) it was 3072 s (51.2 minutes) on a fresh clone of commit "Refresh the sigma check reports of tt, ss and ff". With the regression report's gates added, the latch fresh at ss alone and the isobufsrc_1 reference at tt left to its committed copy, it was 3125 s (52.1 minutes) on commit "Add review rows D5 and C33 on the revision's effect on the cell arcs".
   * - D5
     - With vth0 of one bin raised by 3 mV, the drive of a stage changes by about 1.3 x 3 mV / 1.35 V, 0.3%, a third of the 1% bound on nominal delay, so an expectation that the arcs through the bin are flagged can never hold.
     - Medium
     - The devices are expected to flag. The arcs are reported in units of their bound beside a hand estimate of the change, and are not expected to flag. The case uses ``nshort_model.48`` (nfet_01v8 at W = 0.42 and 0.52 um).
     - The revision cases of ``reports/regression.md``: ``nshort48_vth0_plus3mV`` (devices, gated in CI, exactly the two sizes of the card drifted, paired Vt +3.06 mV) and ``cells_nshort48_vth0_plus3mV`` (cells, reported). The drive term holds at fast slews, and row C33 gives the slow-slew case where the arcs moved past their bound.
