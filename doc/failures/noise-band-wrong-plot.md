# noise: the band sweep read the wrong plot

What failed: the first cut of the noise bench's second .noise (2.30-2.60 GHz, for the datasheet's
NF plot) selected its spectra with `setplot noise3`, and the run at tt was voided by ngspice: the
vectors it asked for were not in that plot.

Cause: ngspice numbers its plots in the order they are made in the session, and which number the
band's spectra get depends on what ran before (the 2.44 GHz .noise makes two plots of its own). A
fixed plot name is not a property of the deck.

Fix: a .noise leaves its integrated-noise plot current, made just after its spectra, so the deck
selects the spectra with `setplot previous`. Were that ever the wrong plot, ngspice would stop on
the missing vector and void the run; it cannot pass silently. The 2.44 GHz figures were compared
line by line before and after the change at tt (every printed figure identical).
