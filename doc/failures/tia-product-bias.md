# TIA on the bias block's VCM and IBIAS

## Symptom

On the bias block's VCM the TIA left its working range at the ends of the corner set. At slow_cold tia_start settled in 110.8 ns, with the output 9.6 mV above VCM and the CMFB reference pair in triode. At ss, 1.08 V, 85 C (res wcs, cap wcs) the TIA tail and CMFB tail were in triode after settling, and the loop gain at 10 MHz was 17.2 dB against the 20 dB of the architecture plan (schematic).

## Cause

The window was set by three devices. The CMFB reference pair needs CMC below VCM plus its threshold, but the narrow mirror load and pull-downs held CMC 0.17 V above CMA at slow_cold. The input tail and CMFB tail ran at the overdrive of a 5 µm reference, which cost about 70 mV of headroom. The Miller capacitor of 1 pF left the loop short of gain-bandwidth where the pair's g_m is lowest, at ss and 85 C.

## Fix

| Change | Reason |
|---|---|
| Every mirror on IBIAS twice as wide, same ratios | tail and CMFB tail saturated up to VCM of about 0.33 V at ss |
| CMFB mirror load 18 µm, pull-downs 32 µm | CMC near CMA, reference pair saturated down to VCM of about 0.18 V, offset 4.3 mV or less |
| Miller capacitor 0.3 pF, nulling resistor unchanged | 20.3 dB of loop gain at 10 MHz at ss, 1.08 V, 85 C |
| CM compensation 0.15 pF each | faster common-mode recovery from the supply ramp, 55.4 degrees of CM margin left at fast_hot |
| VCM filter in the bias block 1 pF on 2.5 kΩ | VCM up within 10 ns of the supply ramp |

R_F and C_F are unchanged. The tia_start bench now fails when copy a does not start with its outputs at VDD. At slow_cold the operating point with the pair off had failed in every mismatch sample, and its transient fallback dropped the .ic, so copy a started settled. A .nodeset of the bias block's levels and a 1 TΩ shunt at every node (ngspice rshunt) make it converge at every corner and in every sample tried. Every figure below comes from tia_loop and tia_start on the bias block (schematic).

| Corner | settle_ns | pm_deg | cm_pm_deg | lg_10mhz_db |
|---|---|---|---|---|
| typical | 37.5 | 60.4 | 64.7 | 24.0 |
| slow_cold | 41.9 | 60.3 | 71.8 | 23.3 |
| fast_hot | 39.3 | 60.2 | 55.4 | 24.8 |
| ss, 1.08 V, 85 C, res wcs, cap wcs | 46.1 | 65.5 | 75.6 | 20.3 |
| ff, 1.08 V, 85 C, res wcs, cap bcs | 36.6 | 62.2 | 62.7 | 23.0 |
| ff, 1.08 V, −40 C, res wcs, cap bcs | 34.3 | 58.9 | 62.1 | 25.7 |
| ss, 1.08 V, −40 C, res wcs, cap bcs | 40.0 | 59.9 | 70.1 | 24.4 |

Note that the loop gain at ss, 1.08 V, 85 C is within 0.3 dB of the plan. There, cutting the Miller capacitor from 0.4 pF to 0.3 pF gained 0.15 dB, and 20% more tail and output current gained 0.4 dB for 0.3 mA, so neither is a large lever (tia_loop, schematic). The first-stage node capacitance appears to set the gain-bandwidth once the Miller capacitor is small, which was not analysed further. The slower start-up copy is the supply ramp, in which VMID rises through C_AC into the TIA inputs while the common-mode loop settles.

In eight fixed-seed mismatch samples (schematic), tia_start settles in 41.2 to 42.8 ns at slow_cold and 45.4 to 46.7 ns at ss, 1.08 V, 85 C. In eight samples tia_loop gives 20.1 to 20.6 dB of loop gain at 10 MHz and 64.8 to 65.9 degrees of margin at ss, 1.08 V, 85 C, and 54.2 to 57.9 degrees of CM margin at fast_hot.
