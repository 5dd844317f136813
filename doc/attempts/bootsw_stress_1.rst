Bootstrapped switch stress, attempt 1
=====================================

The discharge cascode became an lvt device of 4 um, and the pull-up of ``gp`` took its source and body
from ``top`` (commit 15a7bdc).

VDD less the largest voltage across any device, from ``signoff sim signoff/core.toml bootsw_stress`` and
the whole ``.ci/run`` of commit 3a9b16a (extracted layout): -107.92 mV at tt, -112.01 mV at slow and
-92.84 mV at fast.
