# rx_env and rx_slice: slicing level spread under mismatch

## Failure

Over ten mismatch samples at tt (seeds 1 to 10), the slicing level referred to the tank ranged from 0.074 V to 0.139 V around a nominal 0.100 V, a sigma of 21% of the mean, against a goal of about 15%. No sample pulsed in the common-mode or supply steps, but in the sample with the lowest level (seed 3) the first-stage split fell to 4 mV of its 21 mV rest value during the supply step.

## Cause

The envelope at the slicing level is only 5 mV at env, because the detector's square law works on 80 mV of differential swing. The sum of the detector and replica threshold mismatch (about 1.5 mV sigma with the half-size replica), the slicer pair (1.1 mV, pfet_01v8_lvt at 10.9 mV um) and the two tails (0.5 mV) is about 2 mV, which is 40% of the envelope and 20% of the tank amplitude, since the envelope goes as the square of the amplitude.

## Fix

Not built. The proposal is a signed 5-bit offset-current trim on the first-stage outputs of rx_slice, with binary pfet legs from pgate. An LSB of 0.08 uA moves env by about 0.45 mV (about 4% of the slicing level), and the range of 1.2 uA either way covers three sigma. The trim would be set with the tank quiet and bias on, by stepping the code until data rises and then backing off by the codes of the designed offset, so that it cancels the whole offset of detector, replica and slicer. Larger devices help less: the detector and replica load the followers at 433 MHz, and the slicer pair is already 200 um wide.

## Run

benches/chain_level.sp at tt with the tt_mm section and .option seed=1 to 10 (slicing_level_v), and benches/env_cm_step.sp over the same seeds (cm_split_low_mv, supply_split_low_mv).
