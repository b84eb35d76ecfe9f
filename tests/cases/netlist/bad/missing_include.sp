* Include of a file that is not there
.include no_such_cells.spice
x1 n1 n2 0 cell_t
.end
