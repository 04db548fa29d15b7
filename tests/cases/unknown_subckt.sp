* deck that instantiates a missing subcircuit
Vsupply top 0 1.2
Xmissing top mid no_such_cell
Rlower mid 0 1k
.end
