Node X of the main DAC, attempt 1
=================================

The bridge was turned so that its top plate (capm) sits on X and its metal3 bottom plate on the top plate,
through a tab and a via3 to the riser in gap 7 (commit 8eb8415). The metal3 bottom plates of the three
bridge units no longer load X.

Node X's extracted capacitance besides its MIM units, from ``signoff sim signoff/core.toml cdac_weight``
on that commit (extracted layout, the same at every corner): 15.199 fF, against 16.705 fF before and the
plan's 5 fF.
