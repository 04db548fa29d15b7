* resistor divider with a known operating point
Vsupply top 0 1.2
Rupper  top mid 3k
Rlower  mid 0   1k
.end
