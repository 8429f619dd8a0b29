Retention supply from the hold butterfly
========================================

sizing/cell.py finds the cell's retention supply from the hold butterfly. Each inverter of the cell
is swept on its own with the write pass gates off and their bitlines at the supply, the two curves
are rotated by 45 degrees, and the smaller lobe's largest square is the hold margin. The lowest
supply, in 10 mV steps, above which both lobes stay at least 1 mV is the retention supply.

The first version took each lobe as the largest gap between the rotated curves on either sign.
It gave a retention supply of 20 mV at every corner but fs_hot, the lowest supply it tried and
below what the inverters can hold at -40 C. Once the loop gain falls below one the curves cross
only once, but the gap still has both signs on either side of that crossing, so a cell that holds
one state scored two lobes.

The lobes are now taken on either side of the crossing nearest the diagonal, the metastable point,
and each only with the sign that a bistable cell gives there. On the side where q is below qb the
right inverter's curve must lie above the left one's, and on the other side below it. A monostable butterfly has no such
lobe and scores 0. The margin then falls smoothly to 0 as the supply drops (for example at tt with
0.25 um pull-ups, 58 mV at 250 mV of supply, 1 mV at 130 mV and 0 below), and the retention supply
is 130 to 450 mV over the corners (sizing/tables/cell.csv).
