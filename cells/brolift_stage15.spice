.subckt brolift_stage15 inp inn outp outn vrefp vrefn vcm t080 t100 s sb se seb a ab ck pd preset ib dh dl vdda vssa csample=250e-15

* MDAC
* The inp side of the array feeds the inverting input of the amplifier, so Cf flips onto outp.
Xarray inp inn sump sumn outp outn vsum vrefp vrefn vcm s sb se seb a ab dh dl vdda vssa brolift_mdac15_array csample={csample}
Xamp sumn sump outp outn cm cm vsum vcm s sb a ab preset pd ib vdda vssa brolift_ota_miller csample={csample}

* SUB-ADC
Xhigh inp inn t100 t080 ck dh dhb vdda vssa brolift_comparator
Xlow inp inn t080 t100 ck dl dlb vdda vssa brolift_comparator

Cw1 dh vssa 5f $ wire
Cw2 dl vssa 5f $ wire
.ends brolift_stage15
