Node X of the main DAC, attempt 2
=================================

The two metal4 spines of X were joined through the capm of the two units in column 19, in place of the
join line, in a variant of ``layout/cdac.tcl`` extracted outside the project (not committed).

Node X's extracted capacitance besides its MIM units (extracted layout, every corner): 14.779 fF. The
drawing failed the LEF check, because Magic writes the pin of X over both spines while the check sees them
as separate pieces of metal4, so the join line was restored.
