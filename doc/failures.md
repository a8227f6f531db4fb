# Design failures

Each entry says what failed, why, and what was changed. Figures are from the named bench on the schematic unless stated.

## gm/ID extraction
- The short pfet_01v8's gm/ID peaked at the first point of a sweep that started at VGS = 0, because at VDS = 0.9 V its weak-inversion plateau lies below VSG = 0. The sweep now starts at -0.6 V.
- Reading the current at the drain included about 0.9 pA of drain-junction leakage, which bent gm/ID in weak inversion. The current is now sensed at the source, with abstol of 1e-16.
- pfet_01v8 has a shoulder in weak inversion (gm/ID of 14 to 17 1/V), which at L = 0.15 um comes within 4% of half the plateau, so a first-crossing search for IC = 2 was fragile. The tool takes the last crossing coming down from strong inversion, and a test covers it.
- At ss the 0.3 V tail curves never reached IC = 30 with the sweep ending at VDD (1.71 V), and the bench failed. The sweep now ends at 1.95 V at every corner, and the 0.3 V rows report IC of 1, 3 and 10 only.

## Measurement library
- The harmonic integral read 4.93% for a 5% third harmonic at 60 steps a cycle, because a piecewise-linear signal against an exact kernel damps the higher harmonics. The trapezoid rule on the integrand reads 4.994%.
- A run killed mid-way leaves `No. Points: 0` in the raw header with data after it. The reader now fails on data beyond the header's count and names that case.
- Test skews of +3 and -3 degrees gave errors of equal size, so the worst pick came down to rounding. The cases now use unequal skews.

## Quadrature path
- With 500 Ohm polyphase resistors and 300 Ohm degeneration the buffer's gain was 0.65, because a resistively loaded pair whose third harmonic is held down is capped by headroom. The degeneration went to about 140 Ohm and the polyphase to 1 kOhm and 64 fF (gain 1.23, 0.33% third harmonic from the pair itself).
- A PMOS current-source load for the buffer needed well over 100 um to carry 1.5 mA at low gate drive, and the output common mode fell to 0.61 V. The buffer went back to resistive loads.
- The first tapered limiter chain gave 52% duty at tt, because its last inner node never reached the rails and trip-point differences set the duty. Fanout-of-one self-biased stages ahead of the taper fixed it at tt.
- Not fixed: the limiter's delay moves 20 to 25 ps for 6 dB of input amplitude at tt, against 0.56 ps allowed. The stages that pass from linear to limiting have time constants near a sixth of a period, so the changing waveform moves their crossings. With I and Q inputs 2.7 dB apart at ss and ff this gives -14 to -21 degrees of spacing error at ss and +5.8 at ff (quadrature bench, dev runs).
- Not fixed: the VCO tank carries about 3.2% third harmonic at tt, so the buffer output has 2.9 to 3.4% at every corner against 1%, and the polyphase outputs show 3.6 to 6.5 degrees of spacing error. An RC low-pass at the buffer gates brought the harmonic to 1.08% but halved the limiter input, so it was not kept.
- The bench's start-up kick left a differential offset at the buffer gates through a 24 ns bias time constant, which skewed the filter reading (rise 83.6 against fall 97.6 degrees). The gate resistors went to about 5 kOhm, and each filter output is measured about its own mean.

## Divider and PFD
- At ff, 1.71 V and 125 °C the divider fails below 0.2 GHz: while a stage's clock is high its a node floats low and leaks up through the PMOS stack, and q4 glitches. Not changed, since that is 12 times below 2.5 GHz.
- The first PFD delay line used L = 0.5 um inverters and gave a 570 ps reset pulse at tt. With L = 0.15 um the flag-to-reset delay is 162 ps and the pulse 280 ps.
- upb arrived 11 to 17 ps ahead of up, because the pass gate was faster than the inverter. Resizing both brought the worst skew to 6.8 ps (ff).
- In `.control`, a measure level written as `{vdd/2}` is not evaluated and the measure fails. The benches pass numeric levels.
- With only q1 to q4 preset, the divider's floating b2 to b4 settled near 1.76 V and div rose on about the seventh clock edge instead of the sixteenth. The loop bench now presets the a and b nodes too.
