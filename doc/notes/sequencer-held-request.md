# Sequencer: a held request fired again after an ASSAY glitch

The review of the synchronised sequencer worked a case that its benches had not: TX_REQ held high through a burst, and ASSAY low for 40 ns across one clock edge. The synchronised ASSAY then fell for one clock, so PD rose for 50 ns and the lead counter cleared. When ASSAY was back, the request was still high, the lead counter ran again, and TX_EN fired for another 1.5 us while the bias cell was restarting. Nothing in the output rules stopped it, because TX_EN only needed TX_REQ high for T_LEAD clocks with PD low.

The sequencer now arms a request only once TX_REQ has been seen low since PD fell (armed_q, cleared in power-down and in reset). A request held across a dropped ASSAY or a reset therefore never fires the transmitter again until the host lowers and raises TX_REQ. TX_EN still follows the ASSAY pin at once, so a glitch shorter than two clocks can let it back on for up to two clocks before the synchronised ASSAY ends the burst, and the datasheet says so.

The plain sequencer bench has a case for it (held_request), which fails on the logic before the fix with 40 clocks of TX_EN after the drop, and the bench around the model drops ASSAY in a burst and for 3 clocks.
