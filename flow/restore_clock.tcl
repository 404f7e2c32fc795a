# CLOCK WAVEFORM
# The stock global-route step redefines clk with the default waveform when it writes its
# reference clock periods, which moves the PHI1 falling edge from 48 to 50 ns. The
# constraints are read again so that routing and the final reports keep the SDC's clock.
source $::env(PROJECT_SDC_FILE)
set_propagated_clock [all_clocks]
