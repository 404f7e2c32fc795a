# Ladder with one power-down switch

**Seen.** The scratch ladder deck at tt put t115 at 1.1433 V and t065 at 0.6489 V, 6.7 mV and
1.1 mV below their nominal values.

**Cause.** The PMOS that opens the string in power-down was only at the top. Its 0.33 kohm,
against a source at 1.3 V and a body at VDDA, moved every tap down and squeezed the top of the
ladder.

**Fix.** The string is opened at both ends by switches of about equal resistance (PMOS 40 um at
the top, NMOS 8 um at the bottom), so the taps stay centred on 0.9 V. A weak pull-down on t090
holds the whole string at VSSA in power-down. The taps then sat within 2.9 mV of nominal and
t090 at 0.8999 V.
