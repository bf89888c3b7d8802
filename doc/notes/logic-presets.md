# Presets at reset

The first version of liemdll_ctrl reset the integrator and the modulator to zero, loaded the presets on the first reference edge, and bypassed the loop filter while the ring was held. In the behavioural run from code 60.5, which is 0.2 code above the lock point and should give a ring edge about 1.4 ps early each cycle, the first cycle after the release was 2.0 ps late instead. Through the bypass the filter node had followed the modulator's 60 and 61 codes and was released at one of them.

The presets are now the reset values of the integrator and the modulator (parameters of liemdll_ctrl), so the DAC code is the preset from reset on, and relock follows the gain alone. The bench presets the filter node with an initial condition. The first cycle of the same run is now 0.66 ps early.

The presets have since moved into the registers (OVERRIDE), and the logic is idle with sleep high after reset. The bench wrapper shows the deck these held levels, the rounded preset before the first reference edge and the dithered preset after it, until the logic's handoff (logic-behavioural-loop.md).
