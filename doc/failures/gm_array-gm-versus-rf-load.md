# G_m,pk against the RF gate load

The cell was first sized for g_m = 11.4 mS at 0.5 mA (50 µm nMOS, 30 µm pMOS), which gave G_m,pk = 64 mS and 3.4 pF on the RF node in array_dc (typical, schematic).

## Cause

Both input devices give about 0.09 mS of g_m for each femtofarad of gate load at L = 0.13 µm and 0.5 mA, and disabled cells load the node as much as enabled ones, because their input devices sit in triode at zero drain voltage. With 3 pF over 28 cells, about 10 mS a cell is available before the loss in the input device's output conductance, so 80 mS and 3 pF cannot both be met at 0.5 mA a cell.

## Fix

The RF load limit is kept. The input devices are 40 µm (nMOS) and 28 µm (pMOS), which gives 2.9 pF and G_m,pk of about 67 mS at every corner. The cascodes were widened to 40 µm and 64 µm to reduce the loss in the input devices' output conductance.
