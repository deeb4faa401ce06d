* ADC core
.subckt adc_core VDDA VSSA VREF VINP VINN CLK PD
+ SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CODE_CP4 CODE_CP3 CODE_CP2 CODE_CP1 CODE_CP0 CODE_CN4 CODE_CN3 CODE_CN2 CODE_CN1 CODE_CN0 CODE_UP4 CODE_UP3 CODE_UP2 CODE_UP1 CODE_UP0 CODE_UN4 CODE_UN3 CODE_UN2 CODE_UN1 CODE_UN0 CODE_DP4 CODE_DP3 CODE_DP2 CODE_DP1 CODE_DP0 CODE_DN4 CODE_DN3 CODE_DN2 CODE_DN1 CODE_DN0
+ DOUT30 DOUT29 DOUT28 DOUT27 DOUT26 DOUT25 DOUT24 DOUT23 DOUT22 DOUT21 DOUT20 DOUT19 DOUT18 DOUT17 DOUT16 DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0

* bias and references
xbias PD VBN VDDA VSSA bias
xladder VREF PD
+ CODE_CP4 CODE_CP3 CODE_CP2 CODE_CP1 CODE_CP0 CODE_CN4 CODE_CN3 CODE_CN2 CODE_CN1 CODE_CN0 CODE_UP4 CODE_UP3 CODE_UP2 CODE_UP1 CODE_UP0 CODE_UN4 CODE_UN3 CODE_UN2 CODE_UN1 CODE_UN0 CODE_DP4 CODE_DP3 CODE_DP2 CODE_DP1 CODE_DP0 CODE_DN4 CODE_DN3 CODE_DN2 CODE_DN1 CODE_DN0
+ TCP TCN TUP TUN TDP TDN VDDA VSSA ladder
xbufcp TCP BUFCP BUFCP VBN PD VDDA VSSA refbuf
xbufcn TCN BUFCN BUFCN VBN PD VDDA VSSA refbuf
xbufup TUP BUFUP BUFUP VBN PD VDDA VSSA refbuf
xbufun TUN BUFUN BUFUN VBN PD VDDA VSSA refbuf
xbufdp TDP BUFDP BUFDP VBN PD VDDA VSSA refbuf
xbufdn TDN BUFDN BUFDN VBN PD VDDA VSSA refbuf

* clock
xclock CLK PD CLK0 VDDA VSSA clock_driver

* line resistance
* Each long line runs 310 um of Metal4 across the 31 drawn slices at their 10 um pitch (0.3 um wide, 88 mohm/sq),
* cut into three sections; slices 0 to 10, 11 to 20 and 21 to 30 hang on nodes 1, 2 and 3. The lines'
* capacitance lies in the drawn slices, whose extraction carries it.
rwrefcp1 REFCP0 REFCP1 30
rwrefcp2 REFCP1 REFCP2 30
rwrefcp3 REFCP2 REFCP3 30
rwrefcn1 REFCN0 REFCN1 30
rwrefcn2 REFCN1 REFCN2 30
rwrefcn3 REFCN2 REFCN3 30
rwrefup1 REFUP0 REFUP1 30
rwrefup2 REFUP1 REFUP2 30
rwrefup3 REFUP2 REFUP3 30
rwrefun1 REFUN0 REFUN1 30
rwrefun2 REFUN1 REFUN2 30
rwrefun3 REFUN2 REFUN3 30
rwrefdp1 REFDP0 REFDP1 30
rwrefdp2 REFDP1 REFDP2 30
rwrefdp3 REFDP2 REFDP3 30
rwrefdn1 REFDN0 REFDN1 30
rwrefdn2 REFDN1 REFDN2 30
rwrefdn3 REFDN2 REFDN3 30
rwvinp1 VINP VINP1 30
rwvinp2 VINP1 VINP2 30
rwvinp3 VINP2 VINP3 30
rwvinn1 VINN VINN1 30
rwvinn2 VINN1 VINN2 30
rwvinn3 VINN2 VINN3 30
rwclk1 CLK0 CLK1 30
rwclk2 CLK1 CLK2 30
rwclk3 CLK2 CLK3 30

* buffer isolation
* Each buffer drives its line through about 1.1 kOhm and feeds back from its own output, so the line's
* decoupling adds a zero to the loop rather than a pole.
xisocp BUFCP REFCP0 VSSA rppd w=1u l=4u
xisocn BUFCN REFCN0 VSSA rppd w=1u l=4u
xisoup BUFUP REFUP0 VSSA rppd w=1u l=4u
xisoun BUFUN REFUN0 VSSA rppd w=1u l=4u
xisodp BUFDP REFDP0 VSSA rppd w=1u l=4u
xisodn BUFDN REFDN0 VSSA rppd w=1u l=4u

* line decoupling
* Every line carries about 0.19 pF for each slice it serves (REFC 21, REFU and REFD 5, the inputs 31), so
* the kickback of all its slices at a clock edge moves each line by about the same few millivolts. Without it
* the input lines dipped by 40 mV through the driver and the moved slices flipped up to 8 mV away from
* their single-slice trip points.
xdecrefcp1 REFCP1 VSSA cap_cmim w=29.8u l=29.8u
xdecrefcp2 REFCP2 VSSA cap_cmim w=29.8u l=29.8u
xdecrefcp3 REFCP3 VSSA cap_cmim w=29.8u l=29.8u
xdecrefcn1 REFCN1 VSSA cap_cmim w=29.8u l=29.8u
xdecrefcn2 REFCN2 VSSA cap_cmim w=29.8u l=29.8u
xdecrefcn3 REFCN3 VSSA cap_cmim w=29.8u l=29.8u
xdecrefup1 REFUP1 VSSA cap_cmim w=14.9u l=14.9u
xdecrefup2 REFUP2 VSSA cap_cmim w=14.9u l=14.9u
xdecrefup3 REFUP3 VSSA cap_cmim w=14.9u l=14.9u
xdecrefun1 REFUN1 VSSA cap_cmim w=14.9u l=14.9u
xdecrefun2 REFUN2 VSSA cap_cmim w=14.9u l=14.9u
xdecrefun3 REFUN3 VSSA cap_cmim w=14.9u l=14.9u
xdecrefdp1 REFDP1 VSSA cap_cmim w=14.9u l=14.9u
xdecrefdp2 REFDP2 VSSA cap_cmim w=14.9u l=14.9u
xdecrefdp3 REFDP3 VSSA cap_cmim w=14.9u l=14.9u
xdecrefdn1 REFDN1 VSSA cap_cmim w=14.9u l=14.9u
xdecrefdn2 REFDN2 VSSA cap_cmim w=14.9u l=14.9u
xdecrefdn3 REFDN3 VSSA cap_cmim w=14.9u l=14.9u
xdecvinp1 VINP1 VSSA cap_cmim w=36.5u l=36.5u
xdecvinp2 VINP2 VSSA cap_cmim w=36.5u l=36.5u
xdecvinp3 VINP3 VSSA cap_cmim w=36.5u l=36.5u
xdecvinn1 VINN1 VSSA cap_cmim w=36.5u l=36.5u
xdecvinn2 VINN2 VSSA cap_cmim w=36.5u l=36.5u
xdecvinn3 VINN3 VSSA cap_cmim w=36.5u l=36.5u

* slices
xslice0 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL1 SEL0 DOUT0 VDDA VSSA slice
xslice1 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL3 SEL2 DOUT1 VDDA VSSA slice
xslice2 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL5 SEL4 DOUT2 VDDA VSSA slice
xslice3 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL7 SEL6 DOUT3 VDDA VSSA slice
xslice4 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL9 SEL8 DOUT4 VDDA VSSA slice
xslice5 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL11 SEL10 DOUT5 VDDA VSSA slice
xslice6 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL13 SEL12 DOUT6 VDDA VSSA slice
xslice7 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL15 SEL14 DOUT7 VDDA VSSA slice
xslice8 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL17 SEL16 DOUT8 VDDA VSSA slice
xslice9 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL19 SEL18 DOUT9 VDDA VSSA slice
xslice10 CLK1 VINP1 VINN1 REFCP1 REFCN1 REFUP1 REFUN1 REFDP1 REFDN1 SEL21 SEL20 DOUT10 VDDA VSSA slice
xslice11 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL23 SEL22 DOUT11 VDDA VSSA slice
xslice12 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL25 SEL24 DOUT12 VDDA VSSA slice
xslice13 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL27 SEL26 DOUT13 VDDA VSSA slice
xslice14 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL29 SEL28 DOUT14 VDDA VSSA slice
xslice15 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL31 SEL30 DOUT15 VDDA VSSA slice
xslice16 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL33 SEL32 DOUT16 VDDA VSSA slice
xslice17 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL35 SEL34 DOUT17 VDDA VSSA slice
xslice18 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL37 SEL36 DOUT18 VDDA VSSA slice
xslice19 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL39 SEL38 DOUT19 VDDA VSSA slice
xslice20 CLK2 VINP2 VINN2 REFCP2 REFCN2 REFUP2 REFUN2 REFDP2 REFDN2 SEL41 SEL40 DOUT20 VDDA VSSA slice
xslice21 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL43 SEL42 DOUT21 VDDA VSSA slice
xslice22 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL45 SEL44 DOUT22 VDDA VSSA slice
xslice23 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL47 SEL46 DOUT23 VDDA VSSA slice
xslice24 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL49 SEL48 DOUT24 VDDA VSSA slice
xslice25 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL51 SEL50 DOUT25 VDDA VSSA slice
xslice26 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL53 SEL52 DOUT26 VDDA VSSA slice
xslice27 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL55 SEL54 DOUT27 VDDA VSSA slice
xslice28 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL57 SEL56 DOUT28 VDDA VSSA slice
xslice29 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL59 SEL58 DOUT29 VDDA VSSA slice
xslice30 CLK3 VINP3 VINN3 REFCP3 REFCN3 REFUP3 REFUN3 REFDP3 REFDN3 SEL61 SEL60 DOUT30 VDDA VSSA slice
.ends adc_core
