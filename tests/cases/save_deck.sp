* save list case: a deck with its own save list include
.include tests/cases/stress_top.sp
.include build/save/save_deck.sp

* supplies
vdd vdd 0 1.2
vhv hv 0 4

* device under test
x1 in out vdd hv top_cell
.end
