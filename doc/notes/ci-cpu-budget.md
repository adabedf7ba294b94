# CI over its CPU budget

The first whole circuit signed off in 110 CPU-minutes. With the extracted detcore (320 devices and 453 wiring capacitors in place of 51 devices) and the reworked forward path, a loop run took 29 CPU-minutes with detcore as a schematic and a maxout run about 24 CPU-minutes on the extraction, both on a loaded machine. The whole run is estimated at about 600 CPU-minutes, four times the 150 that lets CI land on a 2-core machine. The startcal bench now steps with a 100 ns ceiling between clock edges (its figures moved by under 1 uV), and every bench's time limit was raised. The closed-loop benches still have to be shortened: fewer RF points a period where the figures do not move, a faster bench clock in maxout, whose figures do not depend on the kept code, and shorter holds.
