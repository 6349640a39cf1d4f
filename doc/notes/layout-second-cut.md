# Second cut of the core layout

These failures were met while the second cut of layout/core.tcl was brought to clean DRC and LVS.

## Split devices drawn short

Wide transistors are cut into parallel fingers of at most 3.5 um and long resistors into series segments of at most 30 um. LVS first reported XMR at W = 6 um against 8 um and the Rq chain at 312 um against 320 um. The netlist gives W and L as integers, and Tcl divided them as integers (8 / 3 = 2). The division is now done in floating point.

## Group lines shorted between the halves

The lines of the lower half of the ramp array rise into the switch channel, and those of the upper half come down through the switch row into the same channel. Each half assigned its metal3 tracks in the order in which the groups first appeared in its rows, so one group's line in the lower half lay on another group's line in the upper half, and LVS found D1 and D3 (and D0 and D2) merged. The track order is now given by group size and is the same in both halves.

## Latch-up distance in the unit blocks

Magic's LU.3 rule asks every P diffusion to lie within 15 um of an N tap. A unit block with one tap row on its outer side failed it at the far rows, and the NMOS devices in the hold-off's ramp row failed LU.2 because the row's tap ran along the top of the 14 um capacitor. Unit blocks now have a tap row at both ends and one more in the middle when they are taller than 26 um, and a row's tap runs just above its transistors.

## Gate line narrower than the gate contact

The metal1 that ties a dummy's gate to the supply rail took its height from the polysilicon contact (0.17 um) and not from the gate contact's metal1 (0.23 um), which left 0.03 um notches at every dummy. The gate line now takes the bounds of all metal1 touching the contact.

## Gate and drain stubs side by side

In a row with gate contacts on the same side as the drain and source contacts, the three metal2 stubs of a 0.15 um device are 0.22 um apart and break the metal2 spacing. Such rows now bring the gates out on the other side (the trim switch row brings its sources and drains down and its gates up).
