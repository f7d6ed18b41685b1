* behavioural mixer for the post-processor: multiplier, then a 200 MHz pole per side

.param flo=2.4g rf_amp=5m k=8.966 rload=1k fpole=200meg

vlo lo 0 sin(0 1 {flo})

vrfp1 rfp_1 0 sin(0 {rf_amp/2} {flo+10meg})
vrfp2 rfp_2 rfp_1 sin(0 {rf_amp/2} {flo+30meg})
vrfp3 rfp_3 rfp_2 sin(0 {rf_amp/2} {flo+70meg})
vrfp4 rfp_4 rfp_3 sin(0 {rf_amp/2} {flo+150meg})
vrfp5 rfp_5 rfp_4 sin(0 {rf_amp/2} {flo+310meg})
vrfp6 rfp rfp_5 sin(0 {rf_amp/2} {flo+630meg})
vrfn1 rfn_1 0 sin(0 {-rf_amp/2} {flo+10meg})
vrfn2 rfn_2 rfn_1 sin(0 {-rf_amp/2} {flo+30meg})
vrfn3 rfn_3 rfn_2 sin(0 {-rf_amp/2} {flo+70meg})
vrfn4 rfn_4 rfn_3 sin(0 {-rf_amp/2} {flo+150meg})
vrfn5 rfn_5 rfn_4 sin(0 {-rf_amp/2} {flo+310meg})
vrfn6 rfn rfn_5 sin(0 {-rf_amp/2} {flo+630meg})

* differential gain k/2 at the if before the pole
bp outp_s 0 v = 0.9 + {k/4}*(v(rfp)-v(rfn))*v(lo)
bn outn_s 0 v = 0.9 - {k/4}*(v(rfp)-v(rfn))*v(lo)
rp outp_s outp {rload}
rn outn_s outn {rload}
cp outp 0 {1/(6.283185307*rload*fpole)}
cn outn 0 {1/(6.283185307*rload*fpole)}

.control
set wr_singlescale
set wr_vecnames
tran 5p 150n 0 5p
wrdata mixer.txt v(outp) v(outn) v(rfp) v(rfn)
.endc
.end
