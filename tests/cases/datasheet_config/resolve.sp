* slice alone
.include core.spice
xdut clk inp inn out vdd 0 slice
.end
