* cpbias_b: behavioural stand-in for cpbias, ideal pump and fitted bias
.subckt cpbias_b up upb dn dnb bias_en vcrst vcp bp bn vdd vss
+ ip=30u vflo=0.43 vfhi=0.60 vsoft=3m rrst=24k
+ vm=0.36 bn0=0.36 bn1=1 bn2=0 bp0=0.32 bp1=0 bp2=0 tb=1p
* switch states 0..1 at mid-swing (20 mV wide, so edges of a few ps are followed)
Bsu su vss V = 0.5+0.5*tanh((v(up,vss)-v(vdd,vss)/2)/0.02)
Bsd sd vss V = 0.5+0.5*tanh((v(dn,vss)-v(vdd,vss)/2)/0.02)
Bse se vss V = 0.5+0.5*tanh((v(bias_en,vss)-v(vdd,vss)/2)/0.02)
Bsr sr vss V = 0.5+0.5*tanh((v(vcrst,vss)-v(vdd,vss)/2)/0.02)
* pump: up gated off above the top of the range, dn below its floor
Bpump vss vcp I = ip*v(se,vss)*( v(su,vss)*(0.5-0.5*tanh((v(vcp,vss)-vfhi*v(vdd,vss))/vsoft))
+                              - v(sd,vss)*(0.5+0.5*tanh((v(vcp,vss)-vflo*v(vdd,vss))/vsoft)) )
* reset to the top of the range
Brst vss vcp I = v(sr,vss)*(vfhi*v(vdd,vss)-v(vcp,vss))/rrst
* bias from vcp, off in standby; the pole tb is an RC on each output (20 fF, as the real hold caps)
Bbn bni vss V = v(se,vss)*(bn0 + bn1*(v(vcp,vss)-vm) + bn2*(v(vcp,vss)-vm)^2)
Bbp bpi vss V = v(vdd,vss) - v(se,vss)*(v(vdd,vss) - (bp0 + bp1*(v(vcp,vss)-vm) + bp2*(v(vcp,vss)-vm)^2))
Rbn bni bn {tb/20f}
Cbn bn vss 20f
Rbp bpi bp {tb/20f}
Cbp bp vss 20f
* pin loads of the switches: about the transistor gates' 8 fins each
Cup up vss 0.5f
Cupb upb vss 0.5f
Cdn dn vss 0.5f
Cdnb dnb vss 0.5f
.ends cpbias_b
