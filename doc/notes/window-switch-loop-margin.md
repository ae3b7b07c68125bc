# The enable window on the M5 gates and the replica loop

The replica loop drives the M5 gate line, so the window switches across the M5 gates' rhigh put both 6 pF couplings on the OTA's output while the window is closed. The loop bench, run once with every window switch held closed (scratch copy of the netlists with the switch gates tied to the rails), gives a phase margin of 14 deg at tt and 21 deg at ss_cold at about 4 MHz, against 61 and 68 deg with the switches open. The loop is stable but rings while the window is closed.

The switches were kept, because the ring dies within the window and the window does more for readiness than the ring costs. Without the M5 switches readiness is 1.38, 3.10, 1.73, 1.05 and 0.85 us at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 1.19, 3.07, 0.87, 0.97 and 0.79 us with them (schematic, 1.35 pF and 435 kohm window). The architecture keeps switches off the OTA's output, which was vbn4 there. In this design the OTA drives vbp5, and vbn4 with the M4 gates stays out of the window as the architecture asks.
