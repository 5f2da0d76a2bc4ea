# IR drop

CI extracts capacitance only, so no CI bench sees the resistance of a strap. `make irdrop`
measures the drop outside CI. layout/irdrop.tcl flattens a copy of the drawn macro and extracts the
resistance of VDD and VSS with Magic's extresist, and benches/irdrop.sp reads row 1 (to settle the
latches), then row 14, whose driver is at the left, and row 15, whose driver is at the right, at
tt. The deck prints the largest drop from the VDD pin to the local supply of each far driver and
each amplifier over those reads. The plan's target is 10 mV.

The far driver is row 14's or row 15's, at the top of the array. The far amplifier is in the row of
odd amplifiers above the array, because that row takes VDD from the ring's top side after the
current has climbed the ring, while the even row sits next to the bottom side. Both rows are fed
from their ends, so the worst amplifier is in the middle of the row (sa7).

| run | far driver | far amplifier | ring's bottom side | peak supply current |
|---|---|---|---|---|
| layout of commit b51be20 | 37.3 mV (row 15) | 58.1 mV (sa7) | 19.3 mV | 4.7 mA |
| layout of commit e671616 | 10.1 mV (row 15) | 18.6 mV (sa7) | 5.5 mV | 6.0 mA |

Every peak falls at the SAE and DOUT edge of a read, when all 16 amplifiers and outputs switch.
The run on b51be20 was made on a copy of that layout by the same commands as `make irdrop`, in
587 s; the run on e671616 is `make irdrop` on a clone of that commit, in 527 s. A rerun of the deck at
reltol 1e-5 moved every figure by 0.3 % or less.

On b51be20 the drop sat in single vias: one via1 to via3 stack, 27 ohm, from each VDDW strap to each
driver's rail, two single stacks from each amplifier's Metal5 band and from each rail to its strap,
and a 1 um ring whose bottom side carried the whole current from a 2 um pin. Commit e671616 draws
via arrays at every joint, five joints along every driver's rail, a VDD ring on Metal4 and
Metal5 together, seven Metal4 drops from the ring to the lowest stripe, and one riser from each
amplifier's band to the ring. The DC resistance from the pin fell from 41.2 to 5.7 ohm at row 15's
driver and from 17.5 to 6.1 ohm at sa7.

The far driver meets the target within 0.1 mV and the far amplifier does not. What is left is spread
over the ring's sides, its top side and the top stripe, each piece 0.1 to 0.4 ohm, and carries
about 6 mA at the sense edge. Reaching 10 mV there needs a wider ring (a larger margin, moving every
block and pin), VDD pins on more than one side, or a thick top-metal grid over the macro, which the
plan keeps to Metal4 and Metal5. Note that CI's benches run on capacitance-only extraction from an
ideal supply, so none of CI's figures includes this drop.
