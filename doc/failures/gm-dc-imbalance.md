# rx_gm: dc imbalance moves the start-up code by 9 codes under mismatch

## Failure

With ten mismatch samples at tt, the start-up code of the whole receiver ranged from 0 to 27 (sigma 8.6 codes), so startup_code_mismatch missed its limit of 1 at tt and ss_cold.

## Cause

The common-source device xm1 took its gate voltage from a one-unit replica (w=6, l=0.15) at gm/ID 19, whose threshold mismatch alone moved the 0.6 mA of xm1 by about 10%. The difference between xm1 and its pmos source flows into the pair, whose pmos half then carries the tail current plus the imbalance. A fixed 40 uA drawn from lc_p moved the start-up code from 14 to 5 at tt, and 40 uA injected moved it to 22.

## Fix

The replica branch (xmpr, xmr2, xmr1) is four units at 40 uA, so its mismatch moves xm1 by half as much. The start-up code now spreads with a sigma of 3.9 codes at tt, 5.0 at ss_cold and 3.8 at ff_hot, and every sample keeps at least four codes below and twelve above. The replica costs 30 uA more supply. The remaining imbalance comes from xm1 itself and from the pmos mirror, and only a loop that holds the common-source current equal to its pmos source would remove it.

## Run

signoff sim signoff/rx.toml startup at tt, ss_cold and ff_hot with ten mismatch samples; a fixed current into lc_p in the small-signal fixture at tt.
