* two sources in parallel, no operating point exists
Vfirst  top 0 1.2
Vsecond top 0 1.0
Rload   top 0 1k
.end
