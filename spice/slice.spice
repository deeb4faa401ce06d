* Comparator slice

.subckt slice CLK INP INN REFCP REFCN REFUP REFUN REFDP REFDN SEL1 SEL0 DOUT VDD VSS
xsel SEL1 SEL0 REFCP REFCN REFUP REFUN REFDP REFDN refp refn VDD VSS selector
xcmp CLK INP INN refp refn outp outn VDD VSS comparator
xlat outn outp DOUT doutb VDD VSS sr_latch
.ends slice
