# ZQ reference switches

The first VDDQ/2 divider had 2.9 kohm a side with a 24 um head PMOS and a 10 um foot NMOS. At
tt the switches dropped 17 mV and 13 mV and the tap sat 1.9 mV below VDDQ/2. At ss the PMOS
is weaker, and both pull-up searches ended on code 53 where the slice sweep crosses 240 ohm
between codes 54 and 55 (`blocks --only zq`, schematic).

The divider now has 5.8 kohm a side (2 um by 44 um rppd) with a 32 um head and a 12 um foot of
about 30 ohm each, so their difference over the corners moves the tap by well under 1 mV. The
ss searches end on codes 54 and 56 (straight, swapped), with code 55 as their mean.
