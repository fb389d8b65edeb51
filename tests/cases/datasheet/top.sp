* Datasheet test top
xpfd ref fb hold up upb dn dnb vdd 0 pfd
