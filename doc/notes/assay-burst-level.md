# Assay bench: burst level at the pins

The first assay run at tt set the burst EMF from the open-circuit gain of the match (7.9) for 200 mVpp, but the DFT at the pins read 138 mVpp in the middle of the burst. While ENA is high the LNA gates are shorted to their bias lines, so the 42 pF and 84 pF coupling capacitors load the match and detune it. With the EMF raised to 18.4 mV the four corners read 198 (tt), 257 (ss_cold), 229 (ss_hot) and 168 (ff_hot) mVpp, because the switch resistance sets how hard the match is loaded.

The specification asks for a 200 mVpp burst, so the EMF is now 22.1 mV, which puts every corner at or above 200 mVpp. The bench prints the level it reached as burst_mvpp.

With the NMOS gates on the pins, the precharge switches short the pins to IB without a coupling capacitor in between while ENA is high, and the ff_hot assay read 189 mVpp with the EMF at 24 mV, where tt read 249 and ss_cold 331 mVpp (`signoff sim signoff/blorx.toml assay --corner C --samples 0` on the revision that moved the pins' precharge to three times IB). The EMF is now 28 mV, about 220 mVpp at ff_hot.
