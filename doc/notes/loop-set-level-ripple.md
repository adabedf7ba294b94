# Loop measurements: carrier ripple on the set-level pins

On the extracted detcore the small-step post found no held set level at ss_hot and stopped. The wiring of the set-level network runs beside rfout, so the carrier reaches VSETP and VSETN through the 100 ohm source and VSETP - VSETN carries 1 to 2 mV of ripple at 900 MHz. The posts split the record into held levels wherever the set level moves by more than 1 mV, so every hold was cut into pieces shorter than a level. The loop, step and small-step posts now average the set level over each whole RF period before they look for held levels, and a level error is referred to the mean set level over the same window as the output power. On the tt loop record this moved err_m10_db from 0.155 to 0.237 dB, because the old reference was the first sample of the hold.
