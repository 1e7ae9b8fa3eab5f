# Scope case

These files hold the parts of `config/igrav.toml` and `signoff/pending` that choose the cells of a check and the cells left out of a merged library. The cell names are made up, and nothing is simulated.

| file | contents |
|---|---|
| `igrav.toml` | three cells at tt, ss and ff, every cell fresh at tt, two at ss in another order than `cells.names`, and no fresh list at ff |
| `pending` | sigma and grid rows of tt and ss, of which nokit_inv is listed twice at ss, and rows of other checks |

`tests/python/test_lvf_checks.py` reads them. With `IGRAV_SCOPE` fresh the cells are all three at tt, nokit_inv and nokit_latch at ss and none at ff, and with `IGRAV_SCOPE` all every cell at each corner. The rows leave nokit_buf out at tt, nokit_inv and nokit_latch at ss, and nothing at ff, both as `lvf.left_out` reads them and as the Makefile's `left_out` does.
