* wordlines and sense enable of a read of every word; expects column_drive.inc
* word 15 first, to set every latch, then words 0 to 15; each wordline falls as the next rises
* unless hold cuts it short. sae_delay, hold, sae_high and sae_low run between the 50 % points
* of the pins; sae_edge below edge lets SAE pulses shorter than edge reach the supply
.param start=1n edge=100p sae_edge={edge} sae_delay=0.98n cycle={sae_delay+1n} hold={cycle-sae_delay}
.param sae_high=0.5n sae_low={cycle-sae_high}
.param stop={start+17*cycle}
.csparam start={start} cycle={cycle} sae_delay={sae_delay} edge={edge} stop={stop}
vwl15 wl15 0 pulse(0 {vdd} {start} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl0 wl0 0 pulse(0 {vdd} {start+1*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl1 wl1 0 pulse(0 {vdd} {start+2*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl2 wl2 0 pulse(0 {vdd} {start+3*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl3 wl3 0 pulse(0 {vdd} {start+4*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl4 wl4 0 pulse(0 {vdd} {start+5*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl5 wl5 0 pulse(0 {vdd} {start+6*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl6 wl6 0 pulse(0 {vdd} {start+7*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl7 wl7 0 pulse(0 {vdd} {start+8*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl8 wl8 0 pulse(0 {vdd} {start+9*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl9 wl9 0 pulse(0 {vdd} {start+10*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl10 wl10 0 pulse(0 {vdd} {start+11*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl11 wl11 0 pulse(0 {vdd} {start+12*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl12 wl12 0 pulse(0 {vdd} {start+13*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl13 wl13 0 pulse(0 {vdd} {start+14*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vwl14 wl14 0 pulse(0 {vdd} {start+15*cycle} {edge} {edge} {sae_delay+hold-edge} {16*cycle})
vsae sae 0 pulse(0 {vdd} {start+sae_delay+edge/2-sae_edge/2} {sae_edge} {sae_edge} {cycle-sae_low-sae_edge} {cycle})
