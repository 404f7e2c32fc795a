# Outer stage-1 thresholds follow the input common mode

**Seen.** At ss_cold one stage-1 comparator with ideal taps put its +500 mV threshold at 502.6 mV
for an input common mode of 0.90 V, 547.6 mV at 0.88 V and 457.7 mV at 0.92 V, about 2.25 mV of
threshold for each mV of common mode. With 3 sigma of offset, about 25 mV of input common mode
used up the 75 mV left of the 100 mV redundancy.

**Cause.** The comparator summed the currents of an input pair on the pins and a reference pair on
the taps. At the outer thresholds the pins sit at 1.15 V and 0.65 V, where the regular-Vt device on
0.65 V is nearly off at ss, -40 C. The comparator then weighed one pin against one tap, and a shift of
the common mode moved that pin as if it were signal.

**Fix.** Stage 1 has its own comparator, brolift_s1_comparator. Each side holds its tap on a
100 fF capacitor whose top plate is reset to VCM in p2 and whose bottom plate follows its pin in p1,
so one pair compares (vinp - refp) with (vinn - refn), both near VCM. The first version, with 1 um
input switches, decided backwards: when the latch fired, the channel charge of the pair kicked the
floating plates by up to 140 mV, and more on the side whose switch passed the higher level. Input
switches of 8 um (NMOS) and 16 um (PMOS) keep that kick under 10 mV and alike on both sides. They
are still on while the latch decides, because p1 falls 0.48 ns (ff_hot) to 0.97 ns (ss_cold) after
p1e, so the wide switches work by holding the plates through the kick rather than by letting them
float. The taps return in p2 after two inverter delays.
