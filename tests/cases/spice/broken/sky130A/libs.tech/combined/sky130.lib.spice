* Damaged stand-in for the kit's models file. Its section includes a file
* that does not exist, so ngspice stops while it reads the deck.
.lib tt
.include missing.spice
.endl tt
