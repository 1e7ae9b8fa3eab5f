# Scope case: the cell list, the library corners and the fresh lists alone

[cells]
names = ["nokit_buf", "nokit_inv", "nokit_latch"]

[library]
corners = ["tt", "ss", "ff"]

# ss lists its cells out of the configured order, and ff has no list
[library.fresh_cells]
tt = ["nokit_buf", "nokit_inv", "nokit_latch"]
ss = ["nokit_latch", "nokit_inv"]
