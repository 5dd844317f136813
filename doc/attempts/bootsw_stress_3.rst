Bootstrapped switch stress, attempt 3
=====================================

With the ``trkb`` capacitor, the discharge switch grew from 0.42 um to 1.26 um and the cascode became three
4 um lvt devices in parallel (commits a2dd854 and f123b0b).

VDD less the largest voltage across any device, from ``signoff sim signoff/core.toml bootsw_stress``:
-15.02, -15.94 and -12.87 mV at tt, slow and fast on the schematic, and -46.21, -46.57 and -34.51 mV on
the extracted layout.
