Delay line: width, start-up and corners
=======================================

The figures here come from scratch benches of the delay line alone, loaded by the first inverters
of the impulse-forming network (schematic, not kept in the project), unless a bench is named.

Sub-pulse width out of reach
----------------------------
With each sub-pulse ending on a shunt stage fed from the tap's splitter, its width is the shunt
delay plus a splitter delay, and a splitter in this process alone takes about 40 ps. A width near
40 ps could not be reached. Each tap now feeds a shunt stage and a lead stage, a copy of the shunt
stage with its starving held fully on. The start outputs come from the lead stage and the end
outputs from the shunt stage, so the width is the shunt delay less the lead delay, and all twelve
outputs keep the same gate depth.

Pulse former stuck at start-up
------------------------------
At ss_hot and ff_hot the operating point put the latch and replica loop of the pulse former at
mid-supply, and the first TRIG edge met the start-up transient, so the internal pulse never
fired. The inverter after the latch was skewed low and the reset NAND made to need a full level,
which gives the idle state at every corner.

Trims near threshold
--------------------
With the shunt trims near 0.45 V at tt, the end of R1 never came at ss_cold and the widths fell to
15 to 30 ps at ff_hot, trims fixed. Each shunt current now has a small trim device and a parallel
device on VS, so the trims sit near 0.7 V and part of the process spread follows the series
re-set. At ff_hot the widths still spread from -22% to +28% of 40 ps.

Operating point at ss_cold
--------------------------
The whole macro's operating point failed at ss_cold ("timestep too small") in the pulse bench,
while the core alone solved. A node without a DC path that the solver could find at -40 C was
the cause; a 1e12 Ω rshunt in the simulator options solves it and adds picoamperes.

Still open
----------
Tap 2 does not switch at ss_cold and ss_hot: its path from the tap through splitter and shunt
stage is too slow there, and the shunt output reaches only 0.73 to 0.87 V before the falling
event, so two sub-pulses are lost. The series stages are about 9 ps faster on the falling event
than on the rising one at tt, because their internal nodes have not settled from the first
event, so the gap from F1 to F2 is near 51 ps instead of 70 ps. The delay line draws 0.58 µA with
EN low at ff_hot.
