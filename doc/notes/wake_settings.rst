Wake bench with no pulse
========================

The first run of the wake bench at tt gave a wake-up time of 28.8 ns and six late pulses, and the
pad showed no settled pulse at all. The settings file then held VS = 0.8 V, far from the 0.46 V
that the series re-set finds at tt, and the sub-pulses collapsed at that VS. The wake bench cannot
run the series re-set, because the sequencer holds the macro off when the run starts. The
settings now hold the tt value of VS, which the wake bench uses at every corner; at the slow and
fast corners the spacing is then not T, and the wake figures there are taken with that spacing.
