* running state at tt, 3.3 V, 27 C, code 16, for both values of mode, read off the schematic's operating point; .op needs only a guide near it
* VCG and the collectors were read again off the extracted core once VCG came from the bases.
* Without it .op falls into gmin and source stepping and ends in NaN, so every small-signal bench includes it.
* fd and pg hang from VDD and are set relative to it.
* Each deck picks its own solver. From this guide KLU fails in some circuits and samples, and direct
* Newton iterations end in NaN on the extracted core, so most decks add ".option sparse noopiter".
.nodeset v(vref)={mode*1.2001 + (1-mode)*1.1986}
.nodeset v(xdut.xopen.b)={mode*1.0435 + (1-mode)*1.0419}
.nodeset v(xdut.xopen.c1)={mode*1.3031 + (1-mode)*1.3073}
.nodeset v(xdut.xopen.c2)={mode*1.3075 + (1-mode)*1.3118}
.nodeset v(xdut.xopen.e2)={mode*0.4275 + (1-mode)*0.5505}
.nodeset v(xdut.xopen.fd)={vdd + mode*(-0.7313) + (1-mode)*(-0.7229)}
.nodeset v(xdut.xopen.foot)={mode*0.0014 + (1-mode)*1.1986}
.nodeset v(xdut.xopen.ne)={mode*0.3724 + (1-mode)*0.4955}
.nodeset v(xdut.xopen.ng)={mode*2.064 + (1-mode)*2.058}
.nodeset v(xdut.xopen.pg)={vdd + mode*(-0.845) + (1-mode)*(-0.8305)}
.nodeset v(xdut.xopen.r1m)={mode*0.3728 + (1-mode)*0.55}
.nodeset v(xdut.xopen.re1)={mode*0.0494 + (1-mode)*0.4926}
.nodeset v(xdut.xopen.re2)={mode*0.0485 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.t1)={mode*0.0484 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.t2)={mode*0.0482 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.t3)={mode*0.048 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.t4)={mode*0.0478 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.tap)={mode*1.0436 + (1-mode)*1.1986}
.nodeset v(xdut.xopen.vcg)={mode*2.2111 + (1-mode)*2.2118}
.nodeset v(xdut.xopen.x)={mode*0.0107 + (1-mode)*0.0109}
.nodeset v(xdut.xopen.modei)={vdd*mode} v(xdut.xopen.modeb)={vdd*(1-mode)}
.nodeset v(xdut.xopen.l0)={mode*0.0486 + (1-mode)*0.0365} v(xdut.xopen.l1)={mode*0.0486 + (1-mode)*0.0364}
.nodeset v(xdut.xopen.l2)={mode*0.0486 + (1-mode)*0.0364} v(xdut.xopen.l3)={mode*0.0486 + (1-mode)*0.0363}
.nodeset v(xdut.xopen.l4)={mode*0.0486 + (1-mode)*0.0363}

* BUFFER
* Only VREFBUF is guided. Any one nodeset on a net inside captwin_buffer, even at its true low-power
* level, sent the low-power operating point at ss into the all-off state, and in low-noise mode
* they saved no time.
.nodeset v(vrefbuf)={mode*1.2001}
