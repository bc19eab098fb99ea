* the column held idle for the operating-point decks: SAE and every wordline low;
* a deck selects a word by raising its source, vwl<word>, with alter
vsae sae 0 0
vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0
