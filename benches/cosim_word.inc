* Brolift output word, VALID and OVR on analog nets, for decks that read them there

.model cosim_word_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
aword [logic_dout11 logic_dout10 logic_dout9 logic_dout8 logic_dout7 logic_dout6
+ logic_dout5 logic_dout4 logic_dout3 logic_dout2 logic_dout1 logic_dout0
+ logic_valid logic_ovr]
+ [dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ valid ovr] cosim_word_drive
