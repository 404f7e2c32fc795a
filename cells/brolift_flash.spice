.subckt brolift_flash inp inn t070 t090 t110 ck df2 df1 df0 vdda vssa

Xtop inp inn t110 t070 ck df2 df2b vdda vssa brolift_comparator
Xmid inp inn t090 t090 ck df1 df1b vdda vssa brolift_comparator
Xbot inp inn t070 t110 ck df0 df0b vdda vssa brolift_comparator

Cw1 df2 vssa 5f $ wire
Cw2 df1 vssa 5f $ wire
Cw3 df0 vssa 5f $ wire
.ends brolift_flash
