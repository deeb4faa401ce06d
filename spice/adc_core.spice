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
xbufcp TCP REFCP0 REFCP0 VBN PD VDDA VSSA refbuf
xbufcn TCN REFCN0 REFCN0 VBN PD VDDA VSSA refbuf
xbufup TUP REFUP0 REFUP0 VBN PD VDDA VSSA refbuf
xbufun TUN REFUN0 REFUN0 VBN PD VDDA VSSA refbuf
xbufdp TDP REFDP0 REFDP0 VBN PD VDDA VSSA refbuf
xbufdn TDN REFDN0 REFDN0 VBN PD VDDA VSSA refbuf

* clock
xclock CLK PD CLK0 VDDA VSSA clock_driver

* line estimates
* Each long line runs about 310 um of Metal2 past the slices (0.2 um wide, 0.1 ohm/sq, 0.2 fF/um).
* It is cut into three RC sections, and slices 0 to 10, 11 to 20 and 21 to 30 hang on nodes 1, 2 and 3.
rwrefcp1 REFCP0 REFCP1 50
cwrefcp1 REFCP1 VSSA 20f
rwrefcp2 REFCP1 REFCP2 50
cwrefcp2 REFCP2 VSSA 20f
rwrefcp3 REFCP2 REFCP3 50
cwrefcp3 REFCP3 VSSA 20f
rwrefcn1 REFCN0 REFCN1 50
cwrefcn1 REFCN1 VSSA 20f
rwrefcn2 REFCN1 REFCN2 50
cwrefcn2 REFCN2 VSSA 20f
rwrefcn3 REFCN2 REFCN3 50
cwrefcn3 REFCN3 VSSA 20f
rwrefup1 REFUP0 REFUP1 50
cwrefup1 REFUP1 VSSA 20f
rwrefup2 REFUP1 REFUP2 50
cwrefup2 REFUP2 VSSA 20f
rwrefup3 REFUP2 REFUP3 50
cwrefup3 REFUP3 VSSA 20f
rwrefun1 REFUN0 REFUN1 50
cwrefun1 REFUN1 VSSA 20f
rwrefun2 REFUN1 REFUN2 50
cwrefun2 REFUN2 VSSA 20f
rwrefun3 REFUN2 REFUN3 50
cwrefun3 REFUN3 VSSA 20f
rwrefdp1 REFDP0 REFDP1 50
cwrefdp1 REFDP1 VSSA 20f
rwrefdp2 REFDP1 REFDP2 50
cwrefdp2 REFDP2 VSSA 20f
rwrefdp3 REFDP2 REFDP3 50
cwrefdp3 REFDP3 VSSA 20f
rwrefdn1 REFDN0 REFDN1 50
cwrefdn1 REFDN1 VSSA 20f
rwrefdn2 REFDN1 REFDN2 50
cwrefdn2 REFDN2 VSSA 20f
rwrefdn3 REFDN2 REFDN3 50
cwrefdn3 REFDN3 VSSA 20f
rwvinp1 VINP VINP1 50
cwvinp1 VINP1 VSSA 20f
rwvinp2 VINP1 VINP2 50
cwvinp2 VINP2 VSSA 20f
rwvinp3 VINP2 VINP3 50
cwvinp3 VINP3 VSSA 20f
rwvinn1 VINN VINN1 50
cwvinn1 VINN1 VSSA 20f
rwvinn2 VINN1 VINN2 50
cwvinn2 VINN2 VSSA 20f
rwvinn3 VINN2 VINN3 50
cwvinn3 VINN3 VSSA 20f
rwclk1 CLK0 CLK1 50
cwclk1 CLK1 VSSA 20f
rwclk2 CLK1 CLK2 50
cwclk2 CLK2 VSSA 20f
rwclk3 CLK2 CLK3 50
cwclk3 CLK3 VSSA 20f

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
