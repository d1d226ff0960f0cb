# Transient CMRR: the drift fit took part of the tone

The transient common-mode bench fits the 50 Hz residue at the output over the last two periods. Our first post removed the output's slow drift by fitting a line alone and then took the 50 Hz amplitude of what was left.

- A sine over whole periods is not orthogonal to a ramp, so the line took part of the residue with it. On a test record of 10 uV of residue at a phase of 0.4 rad the figure read 121.2 dB where 120.0 dB was right.
- The error depends on the residue's phase, so it moved the figure by corner by up to about a decibel, either way.

We now fit the offset, the ramp and the tone's sine and cosine together by least squares, and take the residue from the fitted tone. tests/test_tone.py holds the test record. The figures in doc/notes/crossings.md and in the datasheet come from runs with the joint fit.
