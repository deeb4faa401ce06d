* whole core in power-down
.include core.spice
xcore vdd 0 pd core
.end
