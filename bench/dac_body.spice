.include ../netlist/lemixtrim_dac.spice

vsupply vdd 0 {vdd}

* bias block copy, 22 unit fingers at 10 uA
iref vdd ndac 10u
xdiode ndac ndac 0 0 sky130_fd_pr__nfet_01v8 w=154 l=4 nf=22 ad=22.33 as=24.36 pd=160.38 ps=174.96

* mixer loads and core current
xrloadp1 vdd outp 0 sky130_fd_pr__res_high_po w=3 l=19
xrloadp2 vdd outp 0 sky130_fd_pr__res_high_po w=3 l=19
xrloadn1 vdd outn 0 sky130_fd_pr__res_high_po w=3 l=19
xrloadn2 vdd outn 0 sky130_fd_pr__res_high_po w=3 l=19
icorep outp 0 {icore}
icoren outn 0 {icore}

* dac with its output currents metered
vmeterp outp outp_dac 0
vmetern outn outn_dac 0
xdac vdd 0 ndac trim5 trim4 trim3 trim2 trim1 trim0 outp_dac outn_dac lemixtrim_dac

* trim pins through 1 kohm, bits decoded from the code ramp
vcode code 0 0
btrim5 trim5_s 0 v = vdd * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
btrim4 trim4_s 0 v = vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
btrim3 trim3_s 0 v = vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim2 trim2_s 0 v = vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim1 trim1_s 0 v = vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim0 trim0_s 0 v = vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
rtrim5 trim5_s trim5 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
