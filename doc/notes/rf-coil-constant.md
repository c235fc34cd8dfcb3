# Coil loss expression failed to parse

`coils.spice` first wrote its series loss as `{2*pi*4e9*l/10}`. ngspice 45
has no `pi` in `.param` expressions (only in its control language), and the
deck stopped with "Undefined parameter [pi]".

Fix: the constant is written out as `{2.513274e9*l}`, with 2 pi 4 GHz / 10 in
the comment.
