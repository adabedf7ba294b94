# comparator decision reversed at high common mode

With a 4/0.15 tail switch and inputs near 1.4 V, the latch decided the wrong way for differences of 2 to 20 mV, and with 100 mV it gave either answer from one strobe to the next. The heavily overdriven pair emptied both drain nodes in about 0.3 ns, before the input difference had built up on them, so the cross-coupled pair decided on its own transients. The tail was made 1/0.5, which slows the common-mode discharge and gives correct decisions down to 2 mV with a decision time of about 1.3 ns at tt.
