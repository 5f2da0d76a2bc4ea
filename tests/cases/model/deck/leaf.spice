* schematic of the core
.subckt core A B
xrow A B row
.ends core

.subckt row A B
r1 A B 1k
.ends row
.end
