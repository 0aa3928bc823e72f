.subckt artpipe_flash INP INN T2 T4 T6 CLK FH FM FL VDDA VSS

* THRESHOLDS
XHIGH INP INN T6 T2 CLK FH high_bar VDDA VSS artpipe_comparator ; trips at +250 mV
XMID INP INN T4 T4 CLK FM mid_bar VDDA VSS artpipe_comparator ; trips at 0 mV
XLOW INP INN T2 T6 CLK FL low_bar VDDA VSS artpipe_comparator ; trips at -250 mV

.ends artpipe_flash
