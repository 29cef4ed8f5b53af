* pfd_b: behavioural stand-in for pfd, XSPICE flip-flops
.subckt pfd_b ref fb en awake up upb dn dnb done vdd vss
+ tdrst=15p tpd=1p tedge=5p
* analog to digital at mid-swing; in_low = in_high leaves no unknown window (an unknown clock would
* swallow the edge)
.model pfdb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tpd} fall_delay={tpd})
Ain [ref fb en awake] [refd fbd end awd] pfdb_adc
* run = en & awake; nrun clears the counter and the release flop at once
.model pfdb_and1 d_and(rise_delay={tpd} fall_delay={tpd})
.model pfdb_inv d_inverter(rise_delay={tpd} fall_delay={tpd})
Arun [end awd] run pfdb_and1
Anrun run nrun pfdb_inv
* constant 1 for the D pins
.model pfdb_one d_pullup(load=0)
Aone one pfdb_one
* start-up: a shift register of 8 flops clocked by ref: done rises on the 8th ref rising edge
.model pfdb_ff d_dff(clk_delay={tpd} set_delay={tpd} reset_delay={tpd} ic=0 rise_delay={tpd} fall_delay={tpd})
Ac1 one refd null nrun c1 null pfdb_ff
Ac2 c1 refd null nrun c2 null pfdb_ff
Ac3 c2 refd null nrun c3 null pfdb_ff
Ac4 c3 refd null nrun c4 null pfdb_ff
Ac5 c4 refd null nrun c5 null pfdb_ff
Ac6 c5 refd null nrun c6 null pfdb_ff
Ac7 c6 refd null nrun c7 null pfdb_ff
Ac8 c7 refd null nrun done null pfdb_ff
* release on the next ref falling edge; stop holds both detector flops in reset until then
Arefn refd refnd pfdb_inv
Arel done refnd null nrun rel stop pfdb_ff
* the detector: two flops with D = 1, reset by (qu & qd) after tdrst, or by stop
Aup one refd null rst qu qub pfdb_ff
Adn one fbd null rst qd qdb pfdb_ff
.model pfdb_andr d_and(rise_delay={tdrst} fall_delay={tdrst})
Aboth [qu qd] both pfdb_andr
.model pfdb_or d_or(rise_delay={tpd} fall_delay={tpd})
Arst [both stop] rst pfdb_or
* digital to analog: full-swing complementary outputs with tedge edges
.model pfdb_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge})
Aout [qu qub qd qdb] [up upb dn dnb] pfdb_dac
.ends pfd_b
