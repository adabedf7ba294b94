# detcore: MIM bottom plates too close to other metal3

The first draw of the divider array placed the units 1.3 um apart and the via stacks of the channel under each row 0.5 um below the bottom plates. KLayout reported 107 places under capm.2b_a (1.2 um between a MIM bottom plate and other metal3) and Magic 182 under capm.11 (1.34 um from the MIM to unrelated metal3). Both rules treat the bottom plate of a neighbouring unit as unrelated metal3. The units are now 1.6 um apart and the channel of a capacitor row starts 2.0 um below its plates, which clears both decks.
