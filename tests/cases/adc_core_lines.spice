* ADC core cut down to three slices for the trip bench's line tests
.subckt adc_core VDDA VSSA VREF VINP VINN CLK PD SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 DOUT2 DOUT1 DOUT0
xbufcp TCP BUFCP BUFCP VBN PD VDDA VSSA refbuf
xbufcn TCN REFCN0 REFCN0 VBN PD VDDA VSSA refbuf
xbufup TUP BUFUP BUFUP VBN PD VDDA VSSA refbuf
xbufun TUN BUFUN BUFUN VBN PD VDDA VSSA refbuf
xbufdp TDP BUFDP BUFDP VBN PD VDDA VSSA refbuf
xbufdn TDN BUFDN BUFDN VBN PD VDDA VSSA refbuf
xisocp BUFCP REFCP0 VSSA rppd w=1u l=4u
xisoup BUFUP REFUP0 VSSA rppd w=1u l=4u
xisoun BUFUN REFUN0 VSSA rppd w=1u l=4u
xisodp BUFDP REFDP0 VSSA rppd w=1u l=4u
xisodn BUFDN REFDN0 VSSA rppd w=1u l=4u
rwrefcp1 REFCP0 REFCP1 50
cwrefcp1 REFCP1 VSSA 20f
rwrefcp2 REFCP1 REFCP2 50
cwrefcp2 REFCP2 VSSA 20f
rwrefcn1 REFCN0 REFCN1 50
rwrefcn2 REFCN1 REFCN2 50
rwrefup1 REFUP0 REFUP1 50
rwrefup2 REFUP1 REFUP2 50
rwrefun1 REFUN0 REFUN1 50
rwrefun2 REFUN1 REFUN2 50
rwrefdp1 REFDP0 REFDP1 50
rwrefdp2 REFDP1 REFDP2 50
rwrefdn1 REFDN0 REFDN1 50
rwrefdn2 REFDN1 REFDN2 50
rwvinp1 VINP VINP1 50
rwvinp2 VINP1 VINP2 50
rwvinn1 VINN VINN1 50
rwvinn2 VINN1 VINN2 50
rwclk1 CLK CLK1 50
cwclk1 CLK1 VSSA 20f
xdecrefup1 REFUP1 VSSA cap_cmim w=14.9u l=14.9u
xdecrefup2 REFUP2 VSSA cap_cmim w=14.9u l=14.9u
xdecvinp2 VINP2 VSSA cap_cmim w=36.5u l=36.5u
xslice0 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL1 SEL0 DOUT0 VDDA VSSA slice
xslice1 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL3 SEL2 DOUT1 VDDA VSSA slice
xslice2 CLK1 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL5 SEL4 DOUT2 VDDA VSSA slice
.ends adc_core
