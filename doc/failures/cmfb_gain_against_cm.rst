CMFB loop gain against output common mode
=========================================

A wider CMFB sense pair (4 um) raised the CMFB loop gain to 23 dB but moved the output common mode to
0.593 V, because its gate-source voltage shifts with the sense resistors' level. A 2 um pair is the
compromise: 20 to 22 dB over the corners and an output common mode of 0.585 to 0.596 V in the channel.
