deck whose include is missing
.include parts/nothing.spice
.end
