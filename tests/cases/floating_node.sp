* node held only by capacitors, no DC path
Vsupply top 0 1.2
Cupper  top mid 1p
Clower  mid 0   1p
Rload   top 0   1k
.end
