* buffer loop with its bias
.include core.spice
xbias pd vbn vdd 0 bias
xbuf tap out
+ out vbn vdd 0 buffer
xres out line 0 rppd w=1u l=4u
.end
