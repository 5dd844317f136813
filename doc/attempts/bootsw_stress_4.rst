Bootstrapped switch stress, attempt 4
=====================================

The boost capacitor grew from 12 um to 20 um (commit b637fa1), because the extracted switch of attempt 3
left ``vg`` only 0.77 of VDD above a 1 V input at slow and 1.3 V, and tracking there slowed to 6.6 ns. The
higher boost takes the discharge cascode's drain to source further over VDD at slow.

VDD less the largest voltage across any device, from the whole ``.ci/run`` of commits ba9beba and 0d2e113
(extracted layout): -46.18 mV at tt, -106.13 mV at slow and -35.35 mV at fast. This drawing is kept, because
the converter's low-supply tracking needs it.
