* Colpim feedthrough of a full-scale 100 kHz sine on each port, the other at zero
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}

* voltage-port sine 0 to 30 us, current-port sine 30 to 60 us, then zero and full scale
bsinev sinev 0 v = 'time < 30u ? 0.2*sin(2*pi*100k*time) : 0'
bsinei sinei 0 v = 'time < 30u ? 0 : (time < 60u ? 0.2*sin(2*pi*100k*(time-30u)) : 0)'
vstepv dv sinev pwl(0 0 62u 0 62.01u 0.2)
vstepi di sinei pwl(0 0 62u 0 62.01u 0.2)

.control
tran 20n 64u 0 50n
write feedthrough.raw v(outp) v(outn)
.endc
.end
