* DQS receive path: reference, receiver, read gate, delay line and slicer clock buffer

.subckt dqs_path dqs_pad iref en arm ring_en c0 c1 c2 c3 c4 c5 c6 dcc0 dcc1 dcc2 dcc3
+ clk_r clk_f ring_out vdd vss

xref vref_dqs vdd vss dqs_ref
xrx dqs_pad vref_dqs iref en dqs_rx_out vdd vss dqs_rx
xgate dqs_rx_out arm ring_en clk_r dqs_gated vdd vss dqs_gate
xline dqs_gated c0 c1 c2 c3 c4 c5 c6 ring_en line_out ring_out vdd vss delay_line
xbuf line_out clk_r clk_f dcc0 dcc1 dcc2 dcc3 vdd vss dqs_buf

* receiver, gate, line ends and buffer sit together because the line folds back, 20 um each
xcw_dqs_rx_out dqs_rx_out vss cparasitic c=3f
xcw_dqs_gated dqs_gated vss cparasitic c=3f
xcw_line_out line_out vss cparasitic c=3f
* Ring return from clk_r to the gate, 30 um; the gate's ring pass gate adds 2.1 fF while it is off.
* clk_f carries the same wire and 5.2 fF, 3.1 fF more than clk_r, where the trained DCC leaves the
* lane's strobe most even (doc/notes/dqs-gate-ring-input.md).
xcw_ring clk_r vss cparasitic c=4.5f
xcw_ring_match clk_f vss cparasitic c=9.7f

.ends dqs_path
