* cpbias_b: behavioural stand-in for cpbias, the charge pump, cell bias, clamps and reset (the
* architecture, section 2). Same ports as the transistor block.
*
* Ports: up upb dn dnb bias_en vcrst vcp bp bn vdd vss
*   up, dn   : ideal currents ip into and out of vcp while each is high (read at vdd/2; upb and dnb
*              are loads only). Matched exactly, so an up/dn overlap adds no charge.
*   vcp      : the loop node; the loop capacitor is outside. The pump is gated off past the ends of
*              [vflo, vfhi] x vdd = [0.43, 0.60] x vdd (softly, over a few mV), so it can't push Vc out
*              of the range: the clamps, without their leakage.
*   vcrst    : high pulls vcp to vfhi x vdd (the shortest delay) through rrst.
*   bias_en  : low turns the bias off (bn to vss, bp to vdd) and the pump with it.
*   bn, bp   : polynomials in (vcp - vm), through a pole of time constant tb:
*                bn = bn0 + bn1 (vcp - vm) + bn2 (vcp - vm)^2,  bp likewise with bp0..bp2.
*              The defaults are the plain stand-in: bn = vcp, bp fixed at mid-range (read by nothing in
*              dcell_b). A deck that drives transistor cells sets the fit of the transistor cpbias
*              instead (bench/behavioural/README.md, "cpbias_b"), so the cells see the bias they will
*              see behind the real block.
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
