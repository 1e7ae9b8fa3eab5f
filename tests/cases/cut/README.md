# Cut files

Each file here is written in the layout of a file that igrav writes, and then cut inside its last number, with no newline after it. The numbers are invented and come from no simulation. Every reader of such a file must refuse it and name the file and its last line.

| file | layout of | cut | readers |
|---|---|---|---|
| `cell_samples.csv` | `samples.csv` of `igrav cell` and a cell checkpoint `sample-<k>.csv` | delay 4.8xxe-11 s to 4.8 | `samples::read`, `lvf.read_samples` |
| `device_samples.csv` | `samples.csv` of `igrav devices` and a device checkpoint | SS 85.72 mV/dec to 8 | `device::table::read`, `drift::samples::read`, `read_sizes` of `test_drift_score.py` |
| `sigma_reference.csv` | `sigma_reference.csv` and a sigma reference checkpoint | delay 5.2xxe-11 s to 5.2 | `samples::read`, `sigma_check.read_reference` |
| `sample-3.json` | the record of a checkpoint | peak memory 82036 KiB to 82 | `workers::Record::read` |

The tests also read each CSV file with its newline put back. The readers then accept the cut number, which shows that the newline is the only sign of the damage.
