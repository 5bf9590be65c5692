# rx_gm: lvt pmos leakage in power-down

## Failure

With the pmos source in pfet_01v8_lvt and its gate pulled to its source, xm3 (w=402, l=2) still leaks about 60 nA into lc_p at ff_hot when lc_p is held at vss. The first cut (w=285, l=1) leaked 0.17 uA. Either exceeds the 50 nA allowed to the block in power-down.

## Cause

The lvt threshold drops to about 0.45 V at ff and 70 C, so the subthreshold current at vsg = 0 is no longer negligible for a device this wide.

## Fix

A pfet_01v8 header (xhead, w=150, l=0.15) feeds every lvt source through the node vddp and opens in power-down. It drops 10 to 16 mV in operation. Power-down current at ff_hot is now 17 nA with lc_p and lc_n at vss and 0.7 nA with them at vdd.

A second fault came with the header. Pulling the pmos gates to vdd in power-down kicked the floating vddp up to 2.05 V through the filter capacitor, after which it decayed for several microseconds and left a tail of a few nA in the supply current. The gate pull-ups now go to vddp.

## Run

benches/gm_sleep.sp at all corners (sleep_vss_na, sleep_mid_na, sleep_vdd_na, inject_*_na). The vddp kick was seen in the same deck at tt by printing v(x3.vddp).
