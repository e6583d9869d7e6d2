"""Full-bin timing and POD levels of the interface."""

UI = 781.25e-12
CK = 2 * UI
WORD = 8 * UI

# POD low level as a share of VDDQ, 34 ohm against the 40 ohm termination, and the midpoint
POD_LOW_SHARE = 34 / (34 + 40)
POD_MID_SHARE = (1 + POD_LOW_SHARE) / 2
