* channel under test with its 1 pF loads
.include benches/ports.inc

xdut vdd vss ibias vinp vinn iinp iinn outp outn colpim_channel
cloadp outp vss 1p
cloadn outn vss 1p
