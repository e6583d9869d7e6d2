* Bond pad with its ESD diodes

.subckt pad pad vddq vss
xesd_up vddq pad vss diodevdd_2kv
xesd_down vddq pad vss diodevss_2kv
* The kit's bondpad model is empty, so the pad metal is a fixed capacitance.
* Both diodes give 52 fF at 0.6 V, the metal brings the cell to 200 fF.
xmetal pad vss cparasitic c=148f
.ends pad
