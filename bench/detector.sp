detector bench: reset pulse, skew, gain, start-up count, samplers

.option method=trap
.param tr=12p trc=15p vcs={0.515*vdd}
.param TA=416.6667p ta0=600p TB=625p tb0=12n ts0=600p
* phase A, 2.4 GHz: per-cycle error of fb behind ref (ps); cycles 0-10 count, 11-20 test, 21-25 en
.param ea0=20p
.param ea1=20p
.param ea2=20p
.param ea3=20p
.param ea4=20p
.param ea5=20p
.param ea6=20p
.param ea7=20p
.param ea8=20p
.param ea9=20p
.param ea10=20p
.param ea11=0p
.param ea12=0p
.param ea13=1p
.param ea14=-1p
.param ea15=2p
.param ea16=-2p
.param ea17=5p
.param ea18=-5p
.param ea19=20p
.param ea20=-20p
.param ea21=20p
.param ea22=20p
.param ea23=20p
.param ea24=20p
.param ea25=20p
* phase B, 1.6 GHz: cycles 0-10 count with fb leading by T/2-D (D = 198 ps), 11-16 test
.param eb0=-114.5p
.param eb1=-114.5p
.param eb2=-114.5p
.param eb3=-114.5p
.param eb4=-114.5p
.param eb5=-114.5p
.param eb6=-114.5p
.param eb7=-114.5p
.param eb8=-114.5p
.param eb9=-114.5p
.param eb10=-114.5p
.param eb11=0p
.param eb12=0p
.param eb13=1p
.param eb14=-1p
.param eb15=20p
.param eb16=-20p
* early: d9b leads p0 by sr_i on edge 2i; late: d8 leads p1 by sf_i on edge 2i+1 (ps)
.param sr0=-10p
.param sr1=-9p
.param sr2=-8p
.param sr3=-7p
.param sr4=-6p
.param sr5=-5p
.param sr6=-4p
.param sr7=-3p
.param sr8=-2p
.param sr9=-1p
.param sr10=0p
.param sr11=1p
.param sr12=2p
.param sr13=3p
.param sr14=4p
.param sr15=5p
.param sr16=6p
.param sr17=7p
.param sr18=8p
.param sr19=9p
.param sr20=10p
.param sr21=11p
.param sr22=12p
.param sr23=13p
.param sr24=14p
.param sr25=15p
.param sf0=-5p
.param sf1=26p
.param sf2=-4p
.param sf3=-3p
.param sf4=-2p
.param sf5=-1p
.param sf6=0p
.param sf7=1p
.param sf8=2p
.param sf9=3p
.param sf10=4p
.param sf11=5p
.param sf12=6p
.param sf13=7p
.param sf14=8p
.param sf15=9p
.param sf16=10p
.param sf17=11p
.param sf18=12p
.param sf19=13p
.param sf20=14p
.param sf21=15p
.param sf22=16p
.param sf23=17p
.param sf24=18p
.param sf25=19p
* ref clock (15 ps edges through 300 Ohm, then a phase buffer): 26 cycles at 2.4 GHz, then (standby) 17 cycles at 1.6 GHz
vref refs 0 pwl(0 0
+ {ta0+0*TA} 0 {ta0+0*TA+trc} {vdd} {ta0+0*TA+TA/2} {vdd} {ta0+0*TA+TA/2+trc} 0
+ {ta0+1*TA} 0 {ta0+1*TA+trc} {vdd} {ta0+1*TA+TA/2} {vdd} {ta0+1*TA+TA/2+trc} 0
+ {ta0+2*TA} 0 {ta0+2*TA+trc} {vdd} {ta0+2*TA+TA/2} {vdd} {ta0+2*TA+TA/2+trc} 0
+ {ta0+3*TA} 0 {ta0+3*TA+trc} {vdd} {ta0+3*TA+TA/2} {vdd} {ta0+3*TA+TA/2+trc} 0
+ {ta0+4*TA} 0 {ta0+4*TA+trc} {vdd} {ta0+4*TA+TA/2} {vdd} {ta0+4*TA+TA/2+trc} 0
+ {ta0+5*TA} 0 {ta0+5*TA+trc} {vdd} {ta0+5*TA+TA/2} {vdd} {ta0+5*TA+TA/2+trc} 0
+ {ta0+6*TA} 0 {ta0+6*TA+trc} {vdd} {ta0+6*TA+TA/2} {vdd} {ta0+6*TA+TA/2+trc} 0
+ {ta0+7*TA} 0 {ta0+7*TA+trc} {vdd} {ta0+7*TA+TA/2} {vdd} {ta0+7*TA+TA/2+trc} 0
+ {ta0+8*TA} 0 {ta0+8*TA+trc} {vdd} {ta0+8*TA+TA/2} {vdd} {ta0+8*TA+TA/2+trc} 0
+ {ta0+9*TA} 0 {ta0+9*TA+trc} {vdd} {ta0+9*TA+TA/2} {vdd} {ta0+9*TA+TA/2+trc} 0
+ {ta0+10*TA} 0 {ta0+10*TA+trc} {vdd} {ta0+10*TA+TA/2} {vdd} {ta0+10*TA+TA/2+trc} 0
+ {ta0+11*TA} 0 {ta0+11*TA+trc} {vdd} {ta0+11*TA+TA/2} {vdd} {ta0+11*TA+TA/2+trc} 0
+ {ta0+12*TA} 0 {ta0+12*TA+trc} {vdd} {ta0+12*TA+TA/2} {vdd} {ta0+12*TA+TA/2+trc} 0
+ {ta0+13*TA} 0 {ta0+13*TA+trc} {vdd} {ta0+13*TA+TA/2} {vdd} {ta0+13*TA+TA/2+trc} 0
+ {ta0+14*TA} 0 {ta0+14*TA+trc} {vdd} {ta0+14*TA+TA/2} {vdd} {ta0+14*TA+TA/2+trc} 0
+ {ta0+15*TA} 0 {ta0+15*TA+trc} {vdd} {ta0+15*TA+TA/2} {vdd} {ta0+15*TA+TA/2+trc} 0
+ {ta0+16*TA} 0 {ta0+16*TA+trc} {vdd} {ta0+16*TA+TA/2} {vdd} {ta0+16*TA+TA/2+trc} 0
+ {ta0+17*TA} 0 {ta0+17*TA+trc} {vdd} {ta0+17*TA+TA/2} {vdd} {ta0+17*TA+TA/2+trc} 0
+ {ta0+18*TA} 0 {ta0+18*TA+trc} {vdd} {ta0+18*TA+TA/2} {vdd} {ta0+18*TA+TA/2+trc} 0
+ {ta0+19*TA} 0 {ta0+19*TA+trc} {vdd} {ta0+19*TA+TA/2} {vdd} {ta0+19*TA+TA/2+trc} 0
+ {ta0+20*TA} 0 {ta0+20*TA+trc} {vdd} {ta0+20*TA+TA/2} {vdd} {ta0+20*TA+TA/2+trc} 0
+ {ta0+21*TA} 0 {ta0+21*TA+trc} {vdd} {ta0+21*TA+TA/2} {vdd} {ta0+21*TA+TA/2+trc} 0
+ {ta0+22*TA} 0 {ta0+22*TA+trc} {vdd} {ta0+22*TA+TA/2} {vdd} {ta0+22*TA+TA/2+trc} 0
+ {ta0+23*TA} 0 {ta0+23*TA+trc} {vdd} {ta0+23*TA+TA/2} {vdd} {ta0+23*TA+TA/2+trc} 0
+ {ta0+24*TA} 0 {ta0+24*TA+trc} {vdd} {ta0+24*TA+TA/2} {vdd} {ta0+24*TA+TA/2+trc} 0
+ {ta0+25*TA} 0 {ta0+25*TA+trc} {vdd} {ta0+25*TA+TA/2} {vdd} {ta0+25*TA+TA/2+trc} 0
+ {tb0+0*TB} 0 {tb0+0*TB+trc} {vdd} {tb0+0*TB+TB/2} {vdd} {tb0+0*TB+TB/2+trc} 0
+ {tb0+1*TB} 0 {tb0+1*TB+trc} {vdd} {tb0+1*TB+TB/2} {vdd} {tb0+1*TB+TB/2+trc} 0
+ {tb0+2*TB} 0 {tb0+2*TB+trc} {vdd} {tb0+2*TB+TB/2} {vdd} {tb0+2*TB+TB/2+trc} 0
+ {tb0+3*TB} 0 {tb0+3*TB+trc} {vdd} {tb0+3*TB+TB/2} {vdd} {tb0+3*TB+TB/2+trc} 0
+ {tb0+4*TB} 0 {tb0+4*TB+trc} {vdd} {tb0+4*TB+TB/2} {vdd} {tb0+4*TB+TB/2+trc} 0
+ {tb0+5*TB} 0 {tb0+5*TB+trc} {vdd} {tb0+5*TB+TB/2} {vdd} {tb0+5*TB+TB/2+trc} 0
+ {tb0+6*TB} 0 {tb0+6*TB+trc} {vdd} {tb0+6*TB+TB/2} {vdd} {tb0+6*TB+TB/2+trc} 0
+ {tb0+7*TB} 0 {tb0+7*TB+trc} {vdd} {tb0+7*TB+TB/2} {vdd} {tb0+7*TB+TB/2+trc} 0
+ {tb0+8*TB} 0 {tb0+8*TB+trc} {vdd} {tb0+8*TB+TB/2} {vdd} {tb0+8*TB+TB/2+trc} 0
+ {tb0+9*TB} 0 {tb0+9*TB+trc} {vdd} {tb0+9*TB+TB/2} {vdd} {tb0+9*TB+TB/2+trc} 0
+ {tb0+10*TB} 0 {tb0+10*TB+trc} {vdd} {tb0+10*TB+TB/2} {vdd} {tb0+10*TB+TB/2+trc} 0
+ {tb0+11*TB} 0 {tb0+11*TB+trc} {vdd} {tb0+11*TB+TB/2} {vdd} {tb0+11*TB+TB/2+trc} 0
+ {tb0+12*TB} 0 {tb0+12*TB+trc} {vdd} {tb0+12*TB+TB/2} {vdd} {tb0+12*TB+TB/2+trc} 0
+ {tb0+13*TB} 0 {tb0+13*TB+trc} {vdd} {tb0+13*TB+TB/2} {vdd} {tb0+13*TB+TB/2+trc} 0
+ {tb0+14*TB} 0 {tb0+14*TB+trc} {vdd} {tb0+14*TB+TB/2} {vdd} {tb0+14*TB+TB/2+trc} 0
+ {tb0+15*TB} 0 {tb0+15*TB+trc} {vdd} {tb0+15*TB+TB/2} {vdd} {tb0+15*TB+TB/2+trc} 0
+ {tb0+16*TB} 0 {tb0+16*TB+trc} {vdd} {tb0+16*TB+TB/2} {vdd} {tb0+16*TB+TB/2+trc} 0)
* fb: ref delayed by the cycle's error
vfb fbs 0 pwl(0 0
+ {ta0+0*TA+ea0} 0 {ta0+0*TA+ea0+trc} {vdd} {ta0+0*TA+ea0+TA/2} {vdd} {ta0+0*TA+ea0+TA/2+trc} 0
+ {ta0+1*TA+ea1} 0 {ta0+1*TA+ea1+trc} {vdd} {ta0+1*TA+ea1+TA/2} {vdd} {ta0+1*TA+ea1+TA/2+trc} 0
+ {ta0+2*TA+ea2} 0 {ta0+2*TA+ea2+trc} {vdd} {ta0+2*TA+ea2+TA/2} {vdd} {ta0+2*TA+ea2+TA/2+trc} 0
+ {ta0+3*TA+ea3} 0 {ta0+3*TA+ea3+trc} {vdd} {ta0+3*TA+ea3+TA/2} {vdd} {ta0+3*TA+ea3+TA/2+trc} 0
+ {ta0+4*TA+ea4} 0 {ta0+4*TA+ea4+trc} {vdd} {ta0+4*TA+ea4+TA/2} {vdd} {ta0+4*TA+ea4+TA/2+trc} 0
+ {ta0+5*TA+ea5} 0 {ta0+5*TA+ea5+trc} {vdd} {ta0+5*TA+ea5+TA/2} {vdd} {ta0+5*TA+ea5+TA/2+trc} 0
+ {ta0+6*TA+ea6} 0 {ta0+6*TA+ea6+trc} {vdd} {ta0+6*TA+ea6+TA/2} {vdd} {ta0+6*TA+ea6+TA/2+trc} 0
+ {ta0+7*TA+ea7} 0 {ta0+7*TA+ea7+trc} {vdd} {ta0+7*TA+ea7+TA/2} {vdd} {ta0+7*TA+ea7+TA/2+trc} 0
+ {ta0+8*TA+ea8} 0 {ta0+8*TA+ea8+trc} {vdd} {ta0+8*TA+ea8+TA/2} {vdd} {ta0+8*TA+ea8+TA/2+trc} 0
+ {ta0+9*TA+ea9} 0 {ta0+9*TA+ea9+trc} {vdd} {ta0+9*TA+ea9+TA/2} {vdd} {ta0+9*TA+ea9+TA/2+trc} 0
+ {ta0+10*TA+ea10} 0 {ta0+10*TA+ea10+trc} {vdd} {ta0+10*TA+ea10+TA/2} {vdd} {ta0+10*TA+ea10+TA/2+trc} 0
+ {ta0+11*TA+ea11} 0 {ta0+11*TA+ea11+trc} {vdd} {ta0+11*TA+ea11+TA/2} {vdd} {ta0+11*TA+ea11+TA/2+trc} 0
+ {ta0+12*TA+ea12} 0 {ta0+12*TA+ea12+trc} {vdd} {ta0+12*TA+ea12+TA/2} {vdd} {ta0+12*TA+ea12+TA/2+trc} 0
+ {ta0+13*TA+ea13} 0 {ta0+13*TA+ea13+trc} {vdd} {ta0+13*TA+ea13+TA/2} {vdd} {ta0+13*TA+ea13+TA/2+trc} 0
+ {ta0+14*TA+ea14} 0 {ta0+14*TA+ea14+trc} {vdd} {ta0+14*TA+ea14+TA/2} {vdd} {ta0+14*TA+ea14+TA/2+trc} 0
+ {ta0+15*TA+ea15} 0 {ta0+15*TA+ea15+trc} {vdd} {ta0+15*TA+ea15+TA/2} {vdd} {ta0+15*TA+ea15+TA/2+trc} 0
+ {ta0+16*TA+ea16} 0 {ta0+16*TA+ea16+trc} {vdd} {ta0+16*TA+ea16+TA/2} {vdd} {ta0+16*TA+ea16+TA/2+trc} 0
+ {ta0+17*TA+ea17} 0 {ta0+17*TA+ea17+trc} {vdd} {ta0+17*TA+ea17+TA/2} {vdd} {ta0+17*TA+ea17+TA/2+trc} 0
+ {ta0+18*TA+ea18} 0 {ta0+18*TA+ea18+trc} {vdd} {ta0+18*TA+ea18+TA/2} {vdd} {ta0+18*TA+ea18+TA/2+trc} 0
+ {ta0+19*TA+ea19} 0 {ta0+19*TA+ea19+trc} {vdd} {ta0+19*TA+ea19+TA/2} {vdd} {ta0+19*TA+ea19+TA/2+trc} 0
+ {ta0+20*TA+ea20} 0 {ta0+20*TA+ea20+trc} {vdd} {ta0+20*TA+ea20+TA/2} {vdd} {ta0+20*TA+ea20+TA/2+trc} 0
+ {ta0+21*TA+ea21} 0 {ta0+21*TA+ea21+trc} {vdd} {ta0+21*TA+ea21+TA/2} {vdd} {ta0+21*TA+ea21+TA/2+trc} 0
+ {ta0+22*TA+ea22} 0 {ta0+22*TA+ea22+trc} {vdd} {ta0+22*TA+ea22+TA/2} {vdd} {ta0+22*TA+ea22+TA/2+trc} 0
+ {ta0+23*TA+ea23} 0 {ta0+23*TA+ea23+trc} {vdd} {ta0+23*TA+ea23+TA/2} {vdd} {ta0+23*TA+ea23+TA/2+trc} 0
+ {ta0+24*TA+ea24} 0 {ta0+24*TA+ea24+trc} {vdd} {ta0+24*TA+ea24+TA/2} {vdd} {ta0+24*TA+ea24+TA/2+trc} 0
+ {ta0+25*TA+ea25} 0 {ta0+25*TA+ea25+trc} {vdd} {ta0+25*TA+ea25+TA/2} {vdd} {ta0+25*TA+ea25+TA/2+trc} 0
+ {tb0+0*TB+eb0} 0 {tb0+0*TB+eb0+trc} {vdd} {tb0+0*TB+eb0+TB/2} {vdd} {tb0+0*TB+eb0+TB/2+trc} 0
+ {tb0+1*TB+eb1} 0 {tb0+1*TB+eb1+trc} {vdd} {tb0+1*TB+eb1+TB/2} {vdd} {tb0+1*TB+eb1+TB/2+trc} 0
+ {tb0+2*TB+eb2} 0 {tb0+2*TB+eb2+trc} {vdd} {tb0+2*TB+eb2+TB/2} {vdd} {tb0+2*TB+eb2+TB/2+trc} 0
+ {tb0+3*TB+eb3} 0 {tb0+3*TB+eb3+trc} {vdd} {tb0+3*TB+eb3+TB/2} {vdd} {tb0+3*TB+eb3+TB/2+trc} 0
+ {tb0+4*TB+eb4} 0 {tb0+4*TB+eb4+trc} {vdd} {tb0+4*TB+eb4+TB/2} {vdd} {tb0+4*TB+eb4+TB/2+trc} 0
+ {tb0+5*TB+eb5} 0 {tb0+5*TB+eb5+trc} {vdd} {tb0+5*TB+eb5+TB/2} {vdd} {tb0+5*TB+eb5+TB/2+trc} 0
+ {tb0+6*TB+eb6} 0 {tb0+6*TB+eb6+trc} {vdd} {tb0+6*TB+eb6+TB/2} {vdd} {tb0+6*TB+eb6+TB/2+trc} 0
+ {tb0+7*TB+eb7} 0 {tb0+7*TB+eb7+trc} {vdd} {tb0+7*TB+eb7+TB/2} {vdd} {tb0+7*TB+eb7+TB/2+trc} 0
+ {tb0+8*TB+eb8} 0 {tb0+8*TB+eb8+trc} {vdd} {tb0+8*TB+eb8+TB/2} {vdd} {tb0+8*TB+eb8+TB/2+trc} 0
+ {tb0+9*TB+eb9} 0 {tb0+9*TB+eb9+trc} {vdd} {tb0+9*TB+eb9+TB/2} {vdd} {tb0+9*TB+eb9+TB/2+trc} 0
+ {tb0+10*TB+eb10} 0 {tb0+10*TB+eb10+trc} {vdd} {tb0+10*TB+eb10+TB/2} {vdd} {tb0+10*TB+eb10+TB/2+trc} 0
+ {tb0+11*TB+eb11} 0 {tb0+11*TB+eb11+trc} {vdd} {tb0+11*TB+eb11+TB/2} {vdd} {tb0+11*TB+eb11+TB/2+trc} 0
+ {tb0+12*TB+eb12} 0 {tb0+12*TB+eb12+trc} {vdd} {tb0+12*TB+eb12+TB/2} {vdd} {tb0+12*TB+eb12+TB/2+trc} 0
+ {tb0+13*TB+eb13} 0 {tb0+13*TB+eb13+trc} {vdd} {tb0+13*TB+eb13+TB/2} {vdd} {tb0+13*TB+eb13+TB/2+trc} 0
+ {tb0+14*TB+eb14} 0 {tb0+14*TB+eb14+trc} {vdd} {tb0+14*TB+eb14+TB/2} {vdd} {tb0+14*TB+eb14+TB/2+trc} 0
+ {tb0+15*TB+eb15} 0 {tb0+15*TB+eb15+trc} {vdd} {tb0+15*TB+eb15+TB/2} {vdd} {tb0+15*TB+eb15+TB/2+trc} 0
+ {tb0+16*TB+eb16} 0 {tb0+16*TB+eb16+trc} {vdd} {tb0+16*TB+eb16+TB/2} {vdd} {tb0+16*TB+eb16+TB/2+trc} 0)
* p0 and p1: the samplers' clocks, 2.4 GHz (ideal, independent of ref)
vp0 p0 0 pwl(0 0
+ {ts0+0*TA} 0 {ts0+0*TA+tr} {vdd} {ts0+0*TA+TA/2} {vdd} {ts0+0*TA+TA/2+tr} 0
+ {ts0+1*TA} 0 {ts0+1*TA+tr} {vdd} {ts0+1*TA+TA/2} {vdd} {ts0+1*TA+TA/2+tr} 0
+ {ts0+2*TA} 0 {ts0+2*TA+tr} {vdd} {ts0+2*TA+TA/2} {vdd} {ts0+2*TA+TA/2+tr} 0
+ {ts0+3*TA} 0 {ts0+3*TA+tr} {vdd} {ts0+3*TA+TA/2} {vdd} {ts0+3*TA+TA/2+tr} 0
+ {ts0+4*TA} 0 {ts0+4*TA+tr} {vdd} {ts0+4*TA+TA/2} {vdd} {ts0+4*TA+TA/2+tr} 0
+ {ts0+5*TA} 0 {ts0+5*TA+tr} {vdd} {ts0+5*TA+TA/2} {vdd} {ts0+5*TA+TA/2+tr} 0
+ {ts0+6*TA} 0 {ts0+6*TA+tr} {vdd} {ts0+6*TA+TA/2} {vdd} {ts0+6*TA+TA/2+tr} 0
+ {ts0+7*TA} 0 {ts0+7*TA+tr} {vdd} {ts0+7*TA+TA/2} {vdd} {ts0+7*TA+TA/2+tr} 0
+ {ts0+8*TA} 0 {ts0+8*TA+tr} {vdd} {ts0+8*TA+TA/2} {vdd} {ts0+8*TA+TA/2+tr} 0
+ {ts0+9*TA} 0 {ts0+9*TA+tr} {vdd} {ts0+9*TA+TA/2} {vdd} {ts0+9*TA+TA/2+tr} 0
+ {ts0+10*TA} 0 {ts0+10*TA+tr} {vdd} {ts0+10*TA+TA/2} {vdd} {ts0+10*TA+TA/2+tr} 0
+ {ts0+11*TA} 0 {ts0+11*TA+tr} {vdd} {ts0+11*TA+TA/2} {vdd} {ts0+11*TA+TA/2+tr} 0
+ {ts0+12*TA} 0 {ts0+12*TA+tr} {vdd} {ts0+12*TA+TA/2} {vdd} {ts0+12*TA+TA/2+tr} 0
+ {ts0+13*TA} 0 {ts0+13*TA+tr} {vdd} {ts0+13*TA+TA/2} {vdd} {ts0+13*TA+TA/2+tr} 0
+ {ts0+14*TA} 0 {ts0+14*TA+tr} {vdd} {ts0+14*TA+TA/2} {vdd} {ts0+14*TA+TA/2+tr} 0
+ {ts0+15*TA} 0 {ts0+15*TA+tr} {vdd} {ts0+15*TA+TA/2} {vdd} {ts0+15*TA+TA/2+tr} 0
+ {ts0+16*TA} 0 {ts0+16*TA+tr} {vdd} {ts0+16*TA+TA/2} {vdd} {ts0+16*TA+TA/2+tr} 0
+ {ts0+17*TA} 0 {ts0+17*TA+tr} {vdd} {ts0+17*TA+TA/2} {vdd} {ts0+17*TA+TA/2+tr} 0
+ {ts0+18*TA} 0 {ts0+18*TA+tr} {vdd} {ts0+18*TA+TA/2} {vdd} {ts0+18*TA+TA/2+tr} 0
+ {ts0+19*TA} 0 {ts0+19*TA+tr} {vdd} {ts0+19*TA+TA/2} {vdd} {ts0+19*TA+TA/2+tr} 0
+ {ts0+20*TA} 0 {ts0+20*TA+tr} {vdd} {ts0+20*TA+TA/2} {vdd} {ts0+20*TA+TA/2+tr} 0
+ {ts0+21*TA} 0 {ts0+21*TA+tr} {vdd} {ts0+21*TA+TA/2} {vdd} {ts0+21*TA+TA/2+tr} 0
+ {ts0+22*TA} 0 {ts0+22*TA+tr} {vdd} {ts0+22*TA+TA/2} {vdd} {ts0+22*TA+TA/2+tr} 0
+ {ts0+23*TA} 0 {ts0+23*TA+tr} {vdd} {ts0+23*TA+TA/2} {vdd} {ts0+23*TA+TA/2+tr} 0
+ {ts0+24*TA} 0 {ts0+24*TA+tr} {vdd} {ts0+24*TA+TA/2} {vdd} {ts0+24*TA+TA/2+tr} 0
+ {ts0+25*TA} 0 {ts0+25*TA+tr} {vdd} {ts0+25*TA+TA/2} {vdd} {ts0+25*TA+TA/2+tr} 0
+ {ts0+26*TA} 0 {ts0+26*TA+tr} {vdd} {ts0+26*TA+TA/2} {vdd} {ts0+26*TA+TA/2+tr} 0
+ {ts0+27*TA} 0 {ts0+27*TA+tr} {vdd} {ts0+27*TA+TA/2} {vdd} {ts0+27*TA+TA/2+tr} 0
+ {ts0+28*TA} 0 {ts0+28*TA+tr} {vdd} {ts0+28*TA+TA/2} {vdd} {ts0+28*TA+TA/2+tr} 0
+ {ts0+29*TA} 0 {ts0+29*TA+tr} {vdd} {ts0+29*TA+TA/2} {vdd} {ts0+29*TA+TA/2+tr} 0
+ {ts0+30*TA} 0 {ts0+30*TA+tr} {vdd} {ts0+30*TA+TA/2} {vdd} {ts0+30*TA+TA/2+tr} 0
+ {ts0+31*TA} 0 {ts0+31*TA+tr} {vdd} {ts0+31*TA+TA/2} {vdd} {ts0+31*TA+TA/2+tr} 0
+ {ts0+32*TA} 0 {ts0+32*TA+tr} {vdd} {ts0+32*TA+TA/2} {vdd} {ts0+32*TA+TA/2+tr} 0
+ {ts0+33*TA} 0 {ts0+33*TA+tr} {vdd} {ts0+33*TA+TA/2} {vdd} {ts0+33*TA+TA/2+tr} 0
+ {ts0+34*TA} 0 {ts0+34*TA+tr} {vdd} {ts0+34*TA+TA/2} {vdd} {ts0+34*TA+TA/2+tr} 0
+ {ts0+35*TA} 0 {ts0+35*TA+tr} {vdd} {ts0+35*TA+TA/2} {vdd} {ts0+35*TA+TA/2+tr} 0
+ {ts0+36*TA} 0 {ts0+36*TA+tr} {vdd} {ts0+36*TA+TA/2} {vdd} {ts0+36*TA+TA/2+tr} 0
+ {ts0+37*TA} 0 {ts0+37*TA+tr} {vdd} {ts0+37*TA+TA/2} {vdd} {ts0+37*TA+TA/2+tr} 0
+ {ts0+38*TA} 0 {ts0+38*TA+tr} {vdd} {ts0+38*TA+TA/2} {vdd} {ts0+38*TA+TA/2+tr} 0
+ {ts0+39*TA} 0 {ts0+39*TA+tr} {vdd} {ts0+39*TA+TA/2} {vdd} {ts0+39*TA+TA/2+tr} 0
+ {ts0+40*TA} 0 {ts0+40*TA+tr} {vdd} {ts0+40*TA+TA/2} {vdd} {ts0+40*TA+TA/2+tr} 0
+ {ts0+41*TA} 0 {ts0+41*TA+tr} {vdd} {ts0+41*TA+TA/2} {vdd} {ts0+41*TA+TA/2+tr} 0
+ {ts0+42*TA} 0 {ts0+42*TA+tr} {vdd} {ts0+42*TA+TA/2} {vdd} {ts0+42*TA+TA/2+tr} 0
+ {ts0+43*TA} 0 {ts0+43*TA+tr} {vdd} {ts0+43*TA+TA/2} {vdd} {ts0+43*TA+TA/2+tr} 0
+ {ts0+44*TA} 0 {ts0+44*TA+tr} {vdd} {ts0+44*TA+TA/2} {vdd} {ts0+44*TA+TA/2+tr} 0
+ {ts0+45*TA} 0 {ts0+45*TA+tr} {vdd} {ts0+45*TA+TA/2} {vdd} {ts0+45*TA+TA/2+tr} 0
+ {ts0+46*TA} 0 {ts0+46*TA+tr} {vdd} {ts0+46*TA+TA/2} {vdd} {ts0+46*TA+TA/2+tr} 0
+ {ts0+47*TA} 0 {ts0+47*TA+tr} {vdd} {ts0+47*TA+TA/2} {vdd} {ts0+47*TA+TA/2+tr} 0
+ {ts0+48*TA} 0 {ts0+48*TA+tr} {vdd} {ts0+48*TA+TA/2} {vdd} {ts0+48*TA+TA/2+tr} 0
+ {ts0+49*TA} 0 {ts0+49*TA+tr} {vdd} {ts0+49*TA+TA/2} {vdd} {ts0+49*TA+TA/2+tr} 0
+ {ts0+50*TA} 0 {ts0+50*TA+tr} {vdd} {ts0+50*TA+TA/2} {vdd} {ts0+50*TA+TA/2+tr} 0
+ {ts0+51*TA} 0 {ts0+51*TA+tr} {vdd} {ts0+51*TA+TA/2} {vdd} {ts0+51*TA+TA/2+tr} 0)
vp1 p1 0 pwl(0 0
+ {ts0+0*TA} 0 {ts0+0*TA+tr} {vdd} {ts0+0*TA+TA/2} {vdd} {ts0+0*TA+TA/2+tr} 0
+ {ts0+1*TA} 0 {ts0+1*TA+tr} {vdd} {ts0+1*TA+TA/2} {vdd} {ts0+1*TA+TA/2+tr} 0
+ {ts0+2*TA} 0 {ts0+2*TA+tr} {vdd} {ts0+2*TA+TA/2} {vdd} {ts0+2*TA+TA/2+tr} 0
+ {ts0+3*TA} 0 {ts0+3*TA+tr} {vdd} {ts0+3*TA+TA/2} {vdd} {ts0+3*TA+TA/2+tr} 0
+ {ts0+4*TA} 0 {ts0+4*TA+tr} {vdd} {ts0+4*TA+TA/2} {vdd} {ts0+4*TA+TA/2+tr} 0
+ {ts0+5*TA} 0 {ts0+5*TA+tr} {vdd} {ts0+5*TA+TA/2} {vdd} {ts0+5*TA+TA/2+tr} 0
+ {ts0+6*TA} 0 {ts0+6*TA+tr} {vdd} {ts0+6*TA+TA/2} {vdd} {ts0+6*TA+TA/2+tr} 0
+ {ts0+7*TA} 0 {ts0+7*TA+tr} {vdd} {ts0+7*TA+TA/2} {vdd} {ts0+7*TA+TA/2+tr} 0
+ {ts0+8*TA} 0 {ts0+8*TA+tr} {vdd} {ts0+8*TA+TA/2} {vdd} {ts0+8*TA+TA/2+tr} 0
+ {ts0+9*TA} 0 {ts0+9*TA+tr} {vdd} {ts0+9*TA+TA/2} {vdd} {ts0+9*TA+TA/2+tr} 0
+ {ts0+10*TA} 0 {ts0+10*TA+tr} {vdd} {ts0+10*TA+TA/2} {vdd} {ts0+10*TA+TA/2+tr} 0
+ {ts0+11*TA} 0 {ts0+11*TA+tr} {vdd} {ts0+11*TA+TA/2} {vdd} {ts0+11*TA+TA/2+tr} 0
+ {ts0+12*TA} 0 {ts0+12*TA+tr} {vdd} {ts0+12*TA+TA/2} {vdd} {ts0+12*TA+TA/2+tr} 0
+ {ts0+13*TA} 0 {ts0+13*TA+tr} {vdd} {ts0+13*TA+TA/2} {vdd} {ts0+13*TA+TA/2+tr} 0
+ {ts0+14*TA} 0 {ts0+14*TA+tr} {vdd} {ts0+14*TA+TA/2} {vdd} {ts0+14*TA+TA/2+tr} 0
+ {ts0+15*TA} 0 {ts0+15*TA+tr} {vdd} {ts0+15*TA+TA/2} {vdd} {ts0+15*TA+TA/2+tr} 0
+ {ts0+16*TA} 0 {ts0+16*TA+tr} {vdd} {ts0+16*TA+TA/2} {vdd} {ts0+16*TA+TA/2+tr} 0
+ {ts0+17*TA} 0 {ts0+17*TA+tr} {vdd} {ts0+17*TA+TA/2} {vdd} {ts0+17*TA+TA/2+tr} 0
+ {ts0+18*TA} 0 {ts0+18*TA+tr} {vdd} {ts0+18*TA+TA/2} {vdd} {ts0+18*TA+TA/2+tr} 0
+ {ts0+19*TA} 0 {ts0+19*TA+tr} {vdd} {ts0+19*TA+TA/2} {vdd} {ts0+19*TA+TA/2+tr} 0
+ {ts0+20*TA} 0 {ts0+20*TA+tr} {vdd} {ts0+20*TA+TA/2} {vdd} {ts0+20*TA+TA/2+tr} 0
+ {ts0+21*TA} 0 {ts0+21*TA+tr} {vdd} {ts0+21*TA+TA/2} {vdd} {ts0+21*TA+TA/2+tr} 0
+ {ts0+22*TA} 0 {ts0+22*TA+tr} {vdd} {ts0+22*TA+TA/2} {vdd} {ts0+22*TA+TA/2+tr} 0
+ {ts0+23*TA} 0 {ts0+23*TA+tr} {vdd} {ts0+23*TA+TA/2} {vdd} {ts0+23*TA+TA/2+tr} 0
+ {ts0+24*TA} 0 {ts0+24*TA+tr} {vdd} {ts0+24*TA+TA/2} {vdd} {ts0+24*TA+TA/2+tr} 0
+ {ts0+25*TA} 0 {ts0+25*TA+tr} {vdd} {ts0+25*TA+TA/2} {vdd} {ts0+25*TA+TA/2+tr} 0
+ {ts0+26*TA} 0 {ts0+26*TA+tr} {vdd} {ts0+26*TA+TA/2} {vdd} {ts0+26*TA+TA/2+tr} 0
+ {ts0+27*TA} 0 {ts0+27*TA+tr} {vdd} {ts0+27*TA+TA/2} {vdd} {ts0+27*TA+TA/2+tr} 0
+ {ts0+28*TA} 0 {ts0+28*TA+tr} {vdd} {ts0+28*TA+TA/2} {vdd} {ts0+28*TA+TA/2+tr} 0
+ {ts0+29*TA} 0 {ts0+29*TA+tr} {vdd} {ts0+29*TA+TA/2} {vdd} {ts0+29*TA+TA/2+tr} 0
+ {ts0+30*TA} 0 {ts0+30*TA+tr} {vdd} {ts0+30*TA+TA/2} {vdd} {ts0+30*TA+TA/2+tr} 0
+ {ts0+31*TA} 0 {ts0+31*TA+tr} {vdd} {ts0+31*TA+TA/2} {vdd} {ts0+31*TA+TA/2+tr} 0
+ {ts0+32*TA} 0 {ts0+32*TA+tr} {vdd} {ts0+32*TA+TA/2} {vdd} {ts0+32*TA+TA/2+tr} 0
+ {ts0+33*TA} 0 {ts0+33*TA+tr} {vdd} {ts0+33*TA+TA/2} {vdd} {ts0+33*TA+TA/2+tr} 0
+ {ts0+34*TA} 0 {ts0+34*TA+tr} {vdd} {ts0+34*TA+TA/2} {vdd} {ts0+34*TA+TA/2+tr} 0
+ {ts0+35*TA} 0 {ts0+35*TA+tr} {vdd} {ts0+35*TA+TA/2} {vdd} {ts0+35*TA+TA/2+tr} 0
+ {ts0+36*TA} 0 {ts0+36*TA+tr} {vdd} {ts0+36*TA+TA/2} {vdd} {ts0+36*TA+TA/2+tr} 0
+ {ts0+37*TA} 0 {ts0+37*TA+tr} {vdd} {ts0+37*TA+TA/2} {vdd} {ts0+37*TA+TA/2+tr} 0
+ {ts0+38*TA} 0 {ts0+38*TA+tr} {vdd} {ts0+38*TA+TA/2} {vdd} {ts0+38*TA+TA/2+tr} 0
+ {ts0+39*TA} 0 {ts0+39*TA+tr} {vdd} {ts0+39*TA+TA/2} {vdd} {ts0+39*TA+TA/2+tr} 0
+ {ts0+40*TA} 0 {ts0+40*TA+tr} {vdd} {ts0+40*TA+TA/2} {vdd} {ts0+40*TA+TA/2+tr} 0
+ {ts0+41*TA} 0 {ts0+41*TA+tr} {vdd} {ts0+41*TA+TA/2} {vdd} {ts0+41*TA+TA/2+tr} 0
+ {ts0+42*TA} 0 {ts0+42*TA+tr} {vdd} {ts0+42*TA+TA/2} {vdd} {ts0+42*TA+TA/2+tr} 0
+ {ts0+43*TA} 0 {ts0+43*TA+tr} {vdd} {ts0+43*TA+TA/2} {vdd} {ts0+43*TA+TA/2+tr} 0
+ {ts0+44*TA} 0 {ts0+44*TA+tr} {vdd} {ts0+44*TA+TA/2} {vdd} {ts0+44*TA+TA/2+tr} 0
+ {ts0+45*TA} 0 {ts0+45*TA+tr} {vdd} {ts0+45*TA+TA/2} {vdd} {ts0+45*TA+TA/2+tr} 0
+ {ts0+46*TA} 0 {ts0+46*TA+tr} {vdd} {ts0+46*TA+TA/2} {vdd} {ts0+46*TA+TA/2+tr} 0
+ {ts0+47*TA} 0 {ts0+47*TA+tr} {vdd} {ts0+47*TA+TA/2} {vdd} {ts0+47*TA+TA/2+tr} 0
+ {ts0+48*TA} 0 {ts0+48*TA+tr} {vdd} {ts0+48*TA+TA/2} {vdd} {ts0+48*TA+TA/2+tr} 0
+ {ts0+49*TA} 0 {ts0+49*TA+tr} {vdd} {ts0+49*TA+TA/2} {vdd} {ts0+49*TA+TA/2+tr} 0
+ {ts0+50*TA} 0 {ts0+50*TA+tr} {vdd} {ts0+50*TA+TA/2} {vdd} {ts0+50*TA+TA/2+tr} 0
+ {ts0+51*TA} 0 {ts0+51*TA+tr} {vdd} {ts0+51*TA+TA/2} {vdd} {ts0+51*TA+TA/2+tr} 0)
* d9b: rises sr_i before p0's edge 2i (the test); falls 60 ps before edge 2i+1 (the preset, 0)
vd9b d9b 0 pwl(0 0
+ {ts0+0*TA-sr0} 0 {ts0+0*TA-sr0+tr} {vdd} {ts0+1*TA-60p} {vdd} {ts0+1*TA-60p+tr} 0
+ {ts0+2*TA-sr1} 0 {ts0+2*TA-sr1+tr} {vdd} {ts0+3*TA-60p} {vdd} {ts0+3*TA-60p+tr} 0
+ {ts0+4*TA-sr2} 0 {ts0+4*TA-sr2+tr} {vdd} {ts0+5*TA-60p} {vdd} {ts0+5*TA-60p+tr} 0
+ {ts0+6*TA-sr3} 0 {ts0+6*TA-sr3+tr} {vdd} {ts0+7*TA-60p} {vdd} {ts0+7*TA-60p+tr} 0
+ {ts0+8*TA-sr4} 0 {ts0+8*TA-sr4+tr} {vdd} {ts0+9*TA-60p} {vdd} {ts0+9*TA-60p+tr} 0
+ {ts0+10*TA-sr5} 0 {ts0+10*TA-sr5+tr} {vdd} {ts0+11*TA-60p} {vdd} {ts0+11*TA-60p+tr} 0
+ {ts0+12*TA-sr6} 0 {ts0+12*TA-sr6+tr} {vdd} {ts0+13*TA-60p} {vdd} {ts0+13*TA-60p+tr} 0
+ {ts0+14*TA-sr7} 0 {ts0+14*TA-sr7+tr} {vdd} {ts0+15*TA-60p} {vdd} {ts0+15*TA-60p+tr} 0
+ {ts0+16*TA-sr8} 0 {ts0+16*TA-sr8+tr} {vdd} {ts0+17*TA-60p} {vdd} {ts0+17*TA-60p+tr} 0
+ {ts0+18*TA-sr9} 0 {ts0+18*TA-sr9+tr} {vdd} {ts0+19*TA-60p} {vdd} {ts0+19*TA-60p+tr} 0
+ {ts0+20*TA-sr10} 0 {ts0+20*TA-sr10+tr} {vdd} {ts0+21*TA-60p} {vdd} {ts0+21*TA-60p+tr} 0
+ {ts0+22*TA-sr11} 0 {ts0+22*TA-sr11+tr} {vdd} {ts0+23*TA-60p} {vdd} {ts0+23*TA-60p+tr} 0
+ {ts0+24*TA-sr12} 0 {ts0+24*TA-sr12+tr} {vdd} {ts0+25*TA-60p} {vdd} {ts0+25*TA-60p+tr} 0
+ {ts0+26*TA-sr13} 0 {ts0+26*TA-sr13+tr} {vdd} {ts0+27*TA-60p} {vdd} {ts0+27*TA-60p+tr} 0
+ {ts0+28*TA-sr14} 0 {ts0+28*TA-sr14+tr} {vdd} {ts0+29*TA-60p} {vdd} {ts0+29*TA-60p+tr} 0
+ {ts0+30*TA-sr15} 0 {ts0+30*TA-sr15+tr} {vdd} {ts0+31*TA-60p} {vdd} {ts0+31*TA-60p+tr} 0
+ {ts0+32*TA-sr16} 0 {ts0+32*TA-sr16+tr} {vdd} {ts0+33*TA-60p} {vdd} {ts0+33*TA-60p+tr} 0
+ {ts0+34*TA-sr17} 0 {ts0+34*TA-sr17+tr} {vdd} {ts0+35*TA-60p} {vdd} {ts0+35*TA-60p+tr} 0
+ {ts0+36*TA-sr18} 0 {ts0+36*TA-sr18+tr} {vdd} {ts0+37*TA-60p} {vdd} {ts0+37*TA-60p+tr} 0
+ {ts0+38*TA-sr19} 0 {ts0+38*TA-sr19+tr} {vdd} {ts0+39*TA-60p} {vdd} {ts0+39*TA-60p+tr} 0
+ {ts0+40*TA-sr20} 0 {ts0+40*TA-sr20+tr} {vdd} {ts0+41*TA-60p} {vdd} {ts0+41*TA-60p+tr} 0
+ {ts0+42*TA-sr21} 0 {ts0+42*TA-sr21+tr} {vdd} {ts0+43*TA-60p} {vdd} {ts0+43*TA-60p+tr} 0
+ {ts0+44*TA-sr22} 0 {ts0+44*TA-sr22+tr} {vdd} {ts0+45*TA-60p} {vdd} {ts0+45*TA-60p+tr} 0
+ {ts0+46*TA-sr23} 0 {ts0+46*TA-sr23+tr} {vdd} {ts0+47*TA-60p} {vdd} {ts0+47*TA-60p+tr} 0
+ {ts0+48*TA-sr24} 0 {ts0+48*TA-sr24+tr} {vdd} {ts0+49*TA-60p} {vdd} {ts0+49*TA-60p+tr} 0
+ {ts0+50*TA-sr25} 0 {ts0+50*TA-sr25+tr} {vdd} {ts0+51*TA-60p} {vdd} {ts0+51*TA-60p+tr} 0)
* d8: rises 60 ps before p1's edge 2i (the preset, 1); falls sf_i before edge 2i+1 (the test)
vd8 d8 0 pwl(0 0
+ {ts0+0*TA-60p} 0 {ts0+0*TA-60p+tr} {vdd} {ts0+1*TA-sf0} {vdd} {ts0+1*TA-sf0+tr} 0
+ {ts0+2*TA-60p} 0 {ts0+2*TA-60p+tr} {vdd} {ts0+3*TA-sf1} {vdd} {ts0+3*TA-sf1+tr} 0
+ {ts0+4*TA-60p} 0 {ts0+4*TA-60p+tr} {vdd} {ts0+5*TA-sf2} {vdd} {ts0+5*TA-sf2+tr} 0
+ {ts0+6*TA-60p} 0 {ts0+6*TA-60p+tr} {vdd} {ts0+7*TA-sf3} {vdd} {ts0+7*TA-sf3+tr} 0
+ {ts0+8*TA-60p} 0 {ts0+8*TA-60p+tr} {vdd} {ts0+9*TA-sf4} {vdd} {ts0+9*TA-sf4+tr} 0
+ {ts0+10*TA-60p} 0 {ts0+10*TA-60p+tr} {vdd} {ts0+11*TA-sf5} {vdd} {ts0+11*TA-sf5+tr} 0
+ {ts0+12*TA-60p} 0 {ts0+12*TA-60p+tr} {vdd} {ts0+13*TA-sf6} {vdd} {ts0+13*TA-sf6+tr} 0
+ {ts0+14*TA-60p} 0 {ts0+14*TA-60p+tr} {vdd} {ts0+15*TA-sf7} {vdd} {ts0+15*TA-sf7+tr} 0
+ {ts0+16*TA-60p} 0 {ts0+16*TA-60p+tr} {vdd} {ts0+17*TA-sf8} {vdd} {ts0+17*TA-sf8+tr} 0
+ {ts0+18*TA-60p} 0 {ts0+18*TA-60p+tr} {vdd} {ts0+19*TA-sf9} {vdd} {ts0+19*TA-sf9+tr} 0
+ {ts0+20*TA-60p} 0 {ts0+20*TA-60p+tr} {vdd} {ts0+21*TA-sf10} {vdd} {ts0+21*TA-sf10+tr} 0
+ {ts0+22*TA-60p} 0 {ts0+22*TA-60p+tr} {vdd} {ts0+23*TA-sf11} {vdd} {ts0+23*TA-sf11+tr} 0
+ {ts0+24*TA-60p} 0 {ts0+24*TA-60p+tr} {vdd} {ts0+25*TA-sf12} {vdd} {ts0+25*TA-sf12+tr} 0
+ {ts0+26*TA-60p} 0 {ts0+26*TA-60p+tr} {vdd} {ts0+27*TA-sf13} {vdd} {ts0+27*TA-sf13+tr} 0
+ {ts0+28*TA-60p} 0 {ts0+28*TA-60p+tr} {vdd} {ts0+29*TA-sf14} {vdd} {ts0+29*TA-sf14+tr} 0
+ {ts0+30*TA-60p} 0 {ts0+30*TA-60p+tr} {vdd} {ts0+31*TA-sf15} {vdd} {ts0+31*TA-sf15+tr} 0
+ {ts0+32*TA-60p} 0 {ts0+32*TA-60p+tr} {vdd} {ts0+33*TA-sf16} {vdd} {ts0+33*TA-sf16+tr} 0
+ {ts0+34*TA-60p} 0 {ts0+34*TA-60p+tr} {vdd} {ts0+35*TA-sf17} {vdd} {ts0+35*TA-sf17+tr} 0
+ {ts0+36*TA-60p} 0 {ts0+36*TA-60p+tr} {vdd} {ts0+37*TA-sf18} {vdd} {ts0+37*TA-sf18+tr} 0
+ {ts0+38*TA-60p} 0 {ts0+38*TA-60p+tr} {vdd} {ts0+39*TA-sf19} {vdd} {ts0+39*TA-sf19+tr} 0
+ {ts0+40*TA-60p} 0 {ts0+40*TA-60p+tr} {vdd} {ts0+41*TA-sf20} {vdd} {ts0+41*TA-sf20+tr} 0
+ {ts0+42*TA-60p} 0 {ts0+42*TA-60p+tr} {vdd} {ts0+43*TA-sf21} {vdd} {ts0+43*TA-sf21+tr} 0
+ {ts0+44*TA-60p} 0 {ts0+44*TA-60p+tr} {vdd} {ts0+45*TA-sf22} {vdd} {ts0+45*TA-sf22+tr} 0
+ {ts0+46*TA-60p} 0 {ts0+46*TA-60p+tr} {vdd} {ts0+47*TA-sf23} {vdd} {ts0+47*TA-sf23+tr} 0
+ {ts0+48*TA-60p} 0 {ts0+48*TA-60p+tr} {vdd} {ts0+49*TA-sf24} {vdd} {ts0+49*TA-sf24+tr} 0
+ {ts0+50*TA-60p} 0 {ts0+50*TA-60p+tr} {vdd} {ts0+51*TA-sf25} {vdd} {ts0+51*TA-sf25+tr} 0)

* supplies (ramped; the run starts from zero with uic): the detector, the samplers and the rest apart
vddp vdd  0 pwl(0 0 20p {vdd})
vdds vdds 0 pwl(0 0 20p {vdd})
vdda vdda 0 pwl(0 0 20p {vdd})                  $ the phase buffers and cpbias
* awake: low until 0.45 ns, standby 11.55-11.9 ns; en: low from a quarter period before ref's edge 21
* to 8 ps after ref's edge 23 (phase A)
vaw awake 0 pwl(0 0 450p 0 {450p+tr} {vdd} 11.55n {vdd} {11.55n+tr} 0 11.9n 0 {11.9n+tr} {vdd})
ven en 0 pwl(0 {vdd} {ta0+21*TA-TA/4} {vdd} {ta0+21*TA-TA/4+tr} 0 {ta0+23*TA+8p} 0
+ {ta0+23*TA+8p+tr} {vdd})

* ref and fb through 300 Ohm and a phase buffer each into the lanes, as p0 and d8b in the core;
* ammeters vmr, vmf read the detector's own pins
Rrs refs refc 300
Rfs fbs fbc 300
xpr refc refl vdda 0 phbuf
xpf fbc fbl vdda 0 phbuf
Cph_ref refl 0 {cphase}
Cph_fb fbl 0 {cphase}
Cpin_ref refl 0 1.07e-15                       $ p0's other pins: early sampler clock, servo
Cpin_fb fbl 0 1.07e-15                         $ d8b's, as in the core
vmr refl ref 0
vmf fbl fb 0
xpfd ref fb en awake up upb dn dnb done vdd 0 pfd
* up, upb, dn, dnb into cpbias's switch drivers (band 0, awake as in the core, vcp held mid-range)
vz z 0 0
vvcp vcp 0 {vcs}
xcp up upb dn dnb awake z z z z vcp bp bn th_lo th_hi cl_lo cl_hi vdda 0 cpbias
cdone done 0 0.5f                              $ the servo's done pin, 8 fins of gate
xse d9b p0 early vdds 0 sampler
xsl d8  p1 late  vdds 0 sampler
cearly early 0 0.5f
clate  late  0 0.5f
* wire load (the lanes' split either side of the ammeters)
Cw_refc refc 0 {cwire*cspread}
Cw_fbc fbc 0 {cwire*cspread}
Cw_refl refl 0 {0.5*cwire*cspread}
Cw_ref ref 0 {0.5*cwire*cspread}
Cw_fbl fbl 0 {0.5*cwire*cspread}
Cw_fb fb 0 {0.5*cwire*cspread}
Cw_bp bp 0 {cwire*cspread}
Cw_bn bn 0 {cwire*cspread}
Cw_th_lo th_lo 0 {cwire*cspread}
Cw_th_hi th_hi 0 {cwire*cspread}
Cw_cl_lo cl_lo 0 {cwire*cspread}
Cw_cl_hi cl_hi 0 {cwire*cspread}
Cw_up up 0 {cwire*cspread}
Cw_upb upb 0 {cwire*cspread}
Cw_dn dn 0 {cwire*cspread}
Cw_dnb dnb 0 {cwire*cspread}
Cw_done done 0 {cwire*cspread}
Cw_early early 0 {cwire*cspread}
Cw_late late 0 {cwire*cspread}

.tran 0.5p 22.8n uic

.control
set numdgt=6
run
let vs = vecmax(v(vdd))
let vh = 0.5*vs
let tend = vecmax(time)
let complete = tend gt 22.79e-9
echo "sim_complete = $&complete"

* ---------------- detector: each cycle's pulses -----------------------------------------------
* cycle k of a phase: ref's edge at t0 + k*T; its window is [t0 + k*T - T/2, t0 + k*T + T/2]
compose eA values (20e-12) (20e-12) (20e-12) (20e-12) (20e-12) (20e-12) (20e-12) (20e-12) (20e-12) (20e-12) (20e-12) (0e-12) (0e-12) (1e-12) (-1e-12) (2e-12) (-2e-12) (5e-12) (-5e-12) (20e-12) (-20e-12) (20e-12) (20e-12) (20e-12) (20e-12) (20e-12)
compose eB values (-114.5e-12) (-114.5e-12) (-114.5e-12) (-114.5e-12) (-114.5e-12) (-114.5e-12) (-114.5e-12) (-114.5e-12) (-114.5e-12) (-114.5e-12) (-114.5e-12) (0e-12) (0e-12) (1e-12) (-1e-12) (20e-12) (-20e-12)
let nA = 26
let nB = 17
let n = nA + nB
let pu = vector(n)
let pd = vector(n)
let wu = vector(n)
let wd = vector(n)
let ddr = vector(n)
let sur = vector(n)
let suf = vector(n)
let sdr = vector(n)
let sdf = vector(n)
* Widths and skews are measured as differences (trig/targ) from up's rise in the cycle window:
* meas hands its result over through a 7-digit string, which at 20 ns would round absolute times to
* 0.01 ps.
let single_ok = 1
let i = 0
while i < n
  if i lt nA
    let tk = 600e-12 + i*416.6667e-12
    let hw = 0.5*416.6667e-12
  else
    let tk = 12e-9 + (i - nA)*625e-12
    let hw = 0.5*625e-12
  end
  let w0 = tk - hw
  let w1 = tk + hw
  meas tran mu max v(up) from=$&w0 to=$&w1 > /dev/null
  meas tran md max v(dn) from=$&w0 to=$&w1 > /dev/null
  let pu[i] = mu gt vh
  let pd[i] = md gt vh
  if mu gt vh
    meas tran t2 trig v(up) val=vh rise=1 td=$&w0 targ v(up) val=vh fall=1 td=$&w0 > /dev/null
    meas tran t3 trig v(upb) val=vh fall=1 td=$&w0 targ v(up) val=vh rise=1 td=$&w0 > /dev/null
    meas tran t4 trig v(upb) val=vh rise=1 td=$&w0 targ v(up) val=vh fall=1 td=$&w0 > /dev/null
    let wu[i] = t2
    let sur[i] = t3
    let suf[i] = t4
  end
  if md gt vh
    meas tran t2 trig v(dn) val=vh rise=1 td=$&w0 targ v(dn) val=vh fall=1 td=$&w0 > /dev/null
    meas tran t3 trig v(dnb) val=vh fall=1 td=$&w0 targ v(dn) val=vh rise=1 td=$&w0 > /dev/null
    meas tran t4 trig v(dnb) val=vh rise=1 td=$&w0 targ v(dn) val=vh fall=1 td=$&w0 > /dev/null
    let wd[i] = t2
    let sdr[i] = t3
    let sdf[i] = t4
  end
  if (mu gt vh) and (md gt vh)
    meas tran t5 trig v(up) val=vh rise=1 td=$&w0 targ v(dn) val=vh rise=1 td=$&w0 > /dev/null
    let ddr[i] = t5
  end
* one pulse a cycle: nothing rises again after the pulse has ended (a late re-trigger would)
  if mu gt vh
    meas tran t6 when v(up)=vh fall=1 td=$&w0 > /dev/null
    let w2 = t6 + 5e-12
    meas tran m2 max v(up) from=$&w2 to=$&w1 > /dev/null
    let single_ok = single_ok * (m2 lt vh)
  end
  if md gt vh
    meas tran t6 when v(dn)=vh fall=1 td=$&w0 > /dev/null
    let w2 = t6 + 5e-12
    meas tran m2 max v(dn) from=$&w2 to=$&w1 > /dev/null
    let single_ok = single_ok * (m2 lt vh)
  end
  let i = i + 1
end

* reset width (overlap) and up/dn skew at zero error: phase A cycles 11, 12; phase B cycles 11, 12
* (ngspice's max(a, b) makes a complex number, so larger/smaller are taken with if)
let reset_ps = 0
let reset_1g6_ps = 0
let updn_skew_ps = 0
let zok = 1
foreach c 11 12 37 38
* times from up's rise: dn rises at ddr, up falls at wu, dn falls at ddr + wd
  let lastrise = 0
  if ddr[$c] gt 0
    let lastrise = ddr[$c]
  end
  let firstfall = wu[$c]
  if ddr[$c] + wd[$c] lt firstfall
    let firstfall = ddr[$c] + wd[$c]
  end
  let ov = 1e12*(firstfall - lastrise)
  let sk = 1e12*abs(ddr[$c])
  let zok = zok * pu[$c] * pd[$c]
  if $c lt 26
    let reset_ps = ov
  else
    let reset_1g6_ps = ov
  end
  if sk gt updn_skew_ps
    let updn_skew_ps = sk
  end
end
echo "reset_ps = $&reset_ps"
echo "reset_1g6_ps = $&reset_1g6_ps"
echo "updn_skew_ps = $&updn_skew_ps"

* complementary skew over every test cycle: up rise against upb fall, up fall against upb rise
let comp_skew_ps = 0
let i = 11
while i < n
  if (i lt 21) or (i ge 37)
    let sk4 = vector(4)
    let sk4[0] = 1e12*abs(sur[i])
    let sk4[1] = 1e12*abs(suf[i])
    let sk4[2] = 1e12*abs(sdr[i])
    let sk4[3] = 1e12*abs(sdf[i])
    if vecmax(sk4) gt comp_skew_ps
      let comp_skew_ps = vecmax(sk4)
    end
  end
  let i = i + 1
end
echo "comp_skew_ps = $&comp_skew_ps"

* gain: net width (up - dn) against the error, at every non-zero test error
let gain_err_pct = 0
let gain_err_1g6_pct = 0
let netw = vector(n)
let i = 13
while i < n
  if (i lt 21) or (i ge 39)
    if i lt nA
      let err = eA[i]
    else
      let err = eB[i - nA]
    end
    let netw[i] = wu[i] - wd[i]
    let gerr = 100*abs(netw[i]/err - 1)
    if i lt nA
      if gerr gt gain_err_pct
        let gain_err_pct = gerr
      end
    else
      if gerr gt gain_err_1g6_pct
        let gain_err_1g6_pct = gerr
      end
    end
  end
  let i = i + 1
end
echo "gain_err_pct = $&gain_err_pct"
echo "gain_err_1g6_pct = $&gain_err_1g6_pct"
* the 2.4 GHz gain curve: net width at errors +1 -1 +2 -2 +5 -5 +20 -20 ps (cycles 13-20)
let netps = 1e12*netw
let net_p1_ps = netps[13]
echo "net_p1_ps = $&net_p1_ps"
let net_m1_ps = netps[14]
echo "net_m1_ps = $&net_m1_ps"
let net_p2_ps = netps[15]
echo "net_p2_ps = $&net_p2_ps"
let net_m2_ps = netps[16]
echo "net_m2_ps = $&net_m2_ps"
let net_p5_ps = netps[17]
echo "net_p5_ps = $&net_p5_ps"
let net_m5_ps = netps[18]
echo "net_m5_ps = $&net_m5_ps"
let net_p20_ps = netps[19]
echo "net_p20_ps = $&net_p20_ps"
let net_m20_ps = netps[20]
echo "net_m20_ps = $&net_m20_ps"
* the error at the detector's pins (fb's rise less ref's, behind the phase buffers), at +1 -1 +20 -20 ps
let pev = vector(4)
let j = 0
foreach c 13 14 19 20
  let w0 = 600e-12 + $c*416.6667e-12 - 0.5*416.6667e-12
  let pe = -1
  meas tran pe trig v(ref) val=vh rise=1 td=$&w0 targ v(fb) val=vh rise=1 td=$&w0 > /dev/null
  let pev[j] = 1e12*pe
  let j = j + 1
end
let pin_p1_ps = pev[0]
let pin_m1_ps = pev[1]
let pin_p20_ps = pev[2]
let pin_m20_ps = pev[3]
echo "pin_p1_ps = $&pin_p1_ps"
echo "pin_m1_ps = $&pin_m1_ps"
echo "pin_p20_ps = $&pin_p20_ps"
echo "pin_m20_ps = $&pin_m20_ps"
* and at 1.6 GHz: errors +1 -1 +20 -20 ps (phase B cycles 13-16)
let net_1g6_p1_ps = netps[39]
let net_1g6_m1_ps = netps[40]
let net_1g6_p20_ps = netps[41]
let net_1g6_m20_ps = netps[42]
echo "net_1g6_p1_ps = $&net_1g6_p1_ps"
echo "net_1g6_m1_ps = $&net_1g6_m1_ps"
echo "net_1g6_p20_ps = $&net_1g6_p20_ps"
echo "net_1g6_m20_ps = $&net_1g6_m20_ps"

* start-up: quiet for 8 ref cycles after awake, then act with the right pairing
let count_ok = complete * zok
let first_edge_2g4 = 0
let first_edge_1g6 = 0
let i = 0
while i < 8
  let count_ok = count_ok * (1 - pu[i]) * (1 - pd[i]) * (1 - pu[i + nA]) * (1 - pd[i + nA])
  let i = i + 1
end
let i = 10
while i gt 7
  if pu[i] or pd[i]
    let first_edge_2g4 = i + 1
  end
  if pu[i + nA] or pd[i + nA]
    let first_edge_1g6 = i + 1
  end
  let i = i - 1
end
let count_ok = count_ok * (first_edge_2g4 gt 0) * (first_edge_1g6 gt 0)
if first_edge_2g4 gt 0
  let k = first_edge_2g4 - 1
  let startup_net_2g4_ps = 1e12*(wu[k] - wd[k])
  let count_ok = count_ok * pu[k] * pd[k] * (ddr[k] gt 0) * (abs(startup_net_2g4_ps - 20) lt 3)
  echo "startup_net_2g4_ps = $&startup_net_2g4_ps"
end
if first_edge_1g6 gt 0
  let k = first_edge_1g6 - 1 + nA
  let startup_net_1g6_ps = 1e12*(wd[k] - wu[k])
  let count_ok = count_ok * pu[k] * pd[k] * (ddr[k] lt 0) * (abs(startup_net_1g6_ps - 114.5) lt 3)
  echo "startup_net_1g6_ps = $&startup_net_1g6_ps"
end
* en low: nothing in cycles 21-23; released on ref's falling edge, so cycle 24 is up first again
let en_ok = (1 - pu[21]) * (1 - pd[21]) * (1 - pu[22]) * (1 - pd[22]) * (1 - pu[23]) * (1 - pd[23])
let en_ok = en_ok * pu[24] * pd[24] * (ddr[24] gt 0)
let en_ok = en_ok * (abs(1e12*(wu[24] - wd[24]) - 20) lt 3)
let count_ok = count_ok * en_ok
echo "first_edge_2g4 = $&first_edge_2g4"
echo "first_edge_1g6 = $&first_edge_1g6"
echo "en_ok = $&en_ok"
let count_ok = count_ok * single_ok
echo "single_ok = $&single_ok"
echo "count_ok = $&count_ok"

* ---------------- samplers ---------------------------------------------------------------------
compose sr values (-10e-12) (-9e-12) (-8e-12) (-7e-12) (-6e-12) (-5e-12) (-4e-12) (-3e-12) (-2e-12) (-1e-12) (0e-12) (1e-12) (2e-12) (3e-12) (4e-12) (5e-12) (6e-12) (7e-12) (8e-12) (9e-12) (10e-12) (11e-12) (12e-12) (13e-12) (14e-12) (15e-12)
compose sf values (-5e-12) (26e-12) (-4e-12) (-3e-12) (-2e-12) (-1e-12) (0e-12) (1e-12) (2e-12) (3e-12) (4e-12) (5e-12) (6e-12) (7e-12) (8e-12) (9e-12) (10e-12) (11e-12) (12e-12) (13e-12) (14e-12) (15e-12) (16e-12) (17e-12) (18e-12) (19e-12)
let rq = vector(26)
let fq = vector(26)
let i = 0
while i < 26
  let te = 600e-12 + 2*i*416.6667e-12 + 250e-12
  let tl = te + 416.6667e-12
  meas tran qe find v(early) at=$&te > /dev/null
  meas tran ql find v(late) at=$&tl > /dev/null
  let rq[i] = qe gt vh
  let fq[i] = ql gt vh
  let i = i + 1
end
* early: sr = +5 ps is entry 15, -5 ps entry 5; late: sf = -5 ps is entry 0, +26 ps entry 1
let early_pos = rq[15]
let early_neg = rq[5]
let late_pos = fq[0]
let late_neg = fq[1]
let samplers_ok = early_pos * (1 - early_neg) * late_pos * (1 - late_neg)
* decision offsets: one above the largest lead that did not take the new value
let lr = -11
let lf = -5
let i = 0
while i < 26
  if (rq[i] eq 0) and (sr[i] gt lr*1e-12)
    let lr = 1e12*sr[i]
  end
  if (i ge 2) and (fq[i] eq 1) and (sf[i] gt lf*1e-12)
    let lf = 1e12*sf[i]
  end
  let i = i + 1
end
let sampler_offset_rise_ps = lr + 1
let sampler_offset_ps = lf + 1
echo "early_pos = $&early_pos"
echo "early_neg = $&early_neg"
echo "late_pos = $&late_pos"
echo "late_neg = $&late_neg"
echo "samplers_ok = $&samplers_ok"
echo "sampler_offset_ps = $&sampler_offset_ps"
echo "sampler_offset_rise_ps = $&sampler_offset_rise_ps"

* ---------------- pins and power ---------------------------------------------------------------
* ref's edge 10 of phase B (detector running; fb's edge is 114.5 ps earlier)
let t = 12e-9 + 10*625e-12
* (the detector's pins behind the phase buffers: their edges come some 30 ps after the clock's)
let a0 = t - 5e-12
let a1 = t + 95e-12
let b0 = a0 - 114.5e-12
let b1 = a1 - 114.5e-12
meas tran qref integ i(vmr) from=$&a0 to=$&a1 > /dev/null
meas tran qfb integ i(vmf) from=$&b0 to=$&b1 > /dev/null
let pin_ref_ff = 1e15*qref/vs
let pin_fb_ff = 1e15*qfb/vs
* sampler clock: p0's edge 20; sampler data: d8's preset rise before p1's edge 20
let t = 600e-12 + 20*416.6667e-12
let a0 = t - 5e-12
let a1 = t + 45e-12
let b0 = t - 65e-12
let b1 = t - 20e-12
meas tran qck integ i(vp0) from=$&a0 to=$&a1 > /dev/null
meas tran qd integ i(vd8) from=$&b0 to=$&b1 > /dev/null
let samp_ck_ff = -1e15*qck/vs
let samp_d_ff = -1e15*qd/vs
echo "pin_ref_ff = $&pin_ref_ff"
echo "pin_fb_ff = $&pin_fb_ff"
echo "samp_ck_ff = $&samp_ck_ff"
echo "samp_d_ff = $&samp_d_ff"
* power over the ten test cycles of phase A
let a0 = 600e-12 + 11*416.6667e-12
let a1 = 600e-12 + 21*416.6667e-12
meas tran ip avg i(vddp) from=$&a0 to=$&a1 > /dev/null
meas tran is avg i(vdds) from=$&a0 to=$&a1 > /dev/null
let pfd_power_uw = -1e6*ip*vs
let sampler_power_uw = -0.5e6*is*vs
echo "pfd_power_uw = $&pfd_power_uw"
* leakage in standby (awake low, ref and fb stopped low), 11.65-11.85 ns
meas tran il avg i(vddp) from=11.65e-9 to=11.85e-9 > /dev/null
let pfd_standby_uw = -1e6*il*vs
echo "pfd_standby_uw = $&pfd_standby_uw"
echo "sampler_power_uw = $&sampler_power_uw"
.endc
.end
