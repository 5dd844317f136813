Bootstrapped switch stress, attempt 2
=====================================

A MOS capacitor of 4/1.25 um was put on ``trkb`` to slow both of its edges (commit a2dd854, schematic).

VDD less the largest voltage across any device, from ``signoff sim signoff/core.toml bootsw_stress
--schematic``: -43.38 mV at tt, -64.49 mV at slow and -31.42 mV at fast.
