# detcore: trim step against IBIAS

The trim step is two unit currents times the detector load resistor, and the unit current is a fixed share of IBIAS, so the step scales with IBIAS. The locked corners already spread it from 0.316 mV at ff_cold (low poly) to 0.443 mV at ss_hot, which leaves little of the 0.3 to 0.5 mV of row trim_step for the reference current. The trimdac bench feeds detcore an ideal 10 uA.

The trimdac bench was run with IBIAS scaled at ff_cold and ss_hot (`make conditions`, bench trimdac_ibias, detcore extracted, commit 5a316f8). The variant carries each code as its difference from code 0, because the bench's string copies keep six digits and resolve the step only to about 0.3 uV, which decides a reading at the floor.

| IBIAS (uA) | 9.4 | 9.5 | 10.0 | 10.5 | 11.0 | 11.5 |
|---|---|---|---|---|---|---|
| ff_cold (mV) | **0.297** | 0.3001 | 0.3157 | 0.3312 | 0.3468 | 0.3623 |
| ss_hot (mV) | 0.4167 | 0.4211 | 0.4430 | 0.4648 | 0.4867 | **0.5085** |

The step follows IBIAS within 0.2%. IBIAS 6% low fails at ff_cold and 15% high fails at ss_hot, so the design holds IBIAS from 9.5 to 11.0 uA. The low end has no margin: at 9.5 uA the step is 0.11 uV over the floor, and the row is missed at about 9.49 uA.

A mend is proposed and not made. The corner spread (a ratio of 1.40) fits the row's window (1.67) with room for about 8% each way only when the spread is centred in it. Raising the unit current by 3.5% (for example a reference diode of 27 half-width units in place of 14 full ones) would give 0.327 mV at ff_cold and 0.458 mV at ss_hot, and the row would then hold for IBIAS from about 9.2 to 10.9 uA. The datasheet states 9.5 to 11.0 uA until then.
