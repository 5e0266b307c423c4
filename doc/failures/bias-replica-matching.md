# n/p balance set by single-finger replicas

## Symptom

In the eight mismatch samples at slow_cold, the cells' pMOS current at the peak code differed from
their nMOS current by −7.9 to +3.3% (σ 4.1% about a mean of −2.6%), and the LNTA outputs left their
window (0.30 V from either rail) in two samples, by 39 mV and 1 mV (array_dc at every frozen code,
extracted array, schematic bias, the bias block as it stood before these changes, on a working copy).

## Cause

The cells' n/p balance rests on two devices: XMNR3, which copies the nMOS replica's current into the
pMOS replica, and XMPR1, which sets VBP. Both were single fingers. The kit's mismatch model gives a
device a threshold error that scales with its area and a length error (σ 2 nm) that does not, drawn
once for each instance. At 0.13 µm the length error alone moves a device's current by about 3%, so
each replica device added about that much to every cell's balance, while the cells of a half average
their own errors over five to seven instances.

A first fix that made each of the two a whole cell device (eight fingers in one instance, at 0.5 mA)
left the spread almost as it was (σ 3.8% in the same samples, array_dc on the working tree, not
kept), because one instance still draws one length error.

## Fix

XMNR3 and XMPR1 are now eight separate one-finger devices each, and their cascodes XMNR4 and XMPR2
are whole cell devices, so the pMOS replica runs at a cell's 0.5 mA (0.44 mA and about 0.5 mW more at typical,
where the CI runs of 3d40750 and c3daf64 give 22.3 and 22.9 mW for the branch). In the
same eight samples the imbalance is −4.4 to −0.4% (σ 1.3% about −2.3%), and the smallest distance of an
LNTA output from its window is 44 mV, against 151 mV at the corner without mismatch (make
window-samples, doc/results/window_samples.md, and the CI run of c3daf64). The remaining
−2.2% at slow_cold is systematic: the pMOS replica's middle node sits at VBP (0.32 V), where the
cascode XMNR4 is near the edge of saturation, while a cell's output sits at VMID (0.50 V).
