* rf tones at lo + 10, 30, 70, 150, 310 and 630 MHz, each rf_amp/2 peak, stacked on base;
* sign=-1 gives the antiphase side
.subckt rf_tones out base sign=1
v1 t1 base dc 0 sin(0 {sign*rf_amp/2} {flo+10meg})
v2 t2 t1 dc 0 sin(0 {sign*rf_amp/2} {flo+30meg})
v3 t3 t2 dc 0 sin(0 {sign*rf_amp/2} {flo+70meg})
v4 t4 t3 dc 0 sin(0 {sign*rf_amp/2} {flo+150meg})
v5 t5 t4 dc 0 sin(0 {sign*rf_amp/2} {flo+310meg})
v6 out t5 dc 0 sin(0 {sign*rf_amp/2} {flo+630meg})
.ends rf_tones
