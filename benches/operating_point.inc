* running state at tt, 3.3 V, 27 C, code 16, for both values of mode, read off a power-up transient of the first cut; .op needs only a guide near it
* Without it .op falls into gmin and source stepping and ends in NaN, so every small-signal bench includes it.
* fd and pg hang from VDD and are set relative to it.
.nodeset v(vref)={mode*1.2023 + (1-mode)*1.2038}
.nodeset v(xdut.xopen.b)={mode*1.0455 + (1-mode)*1.0464}
.nodeset v(xdut.xopen.c1)={mode*1.3681 + (1-mode)*1.3293}
.nodeset v(xdut.xopen.c2)={mode*1.3708 + (1-mode)*1.3338}
.nodeset v(xdut.xopen.e2)={mode*0.4293 + (1-mode)*0.555}
.nodeset v(xdut.xopen.fd)={vdd + mode*(-0.7642) + (1-mode)*(-0.7232)}
.nodeset v(xdut.xopen.foot)={mode*0.0014 + (1-mode)*1.2038}
.nodeset v(xdut.xopen.ne)={mode*0.3742 + (1-mode)*0.4999}
.nodeset v(xdut.xopen.ng)={mode*2.0825 + (1-mode)*2.0644}
.nodeset v(xdut.xopen.pg)={vdd + mode*(-0.8934) + (1-mode)*(-0.8322)}
.nodeset v(xdut.xopen.r1m)={mode*0.3744 + (1-mode)*0.5545}
.nodeset v(xdut.xopen.re1)={mode*0.0447 + (1-mode)*0.4969}
.nodeset v(xdut.xopen.re2)={mode*0.0444 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.t1)={mode*0.0441 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.t2)={mode*0.0437 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.t3)={mode*0.0434 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.t4)={mode*0.043 + (1-mode)*0.0004}
.nodeset v(xdut.xopen.tap)={mode*1.0455 + (1-mode)*1.2038}
.nodeset v(xdut.xopen.vcg)={mode*2.3108 + (1-mode)*2.2385}
.nodeset v(xdut.xopen.x)={mode*0.01 + (1-mode)*0.0106}
.nodeset v(xdut.xopen.modei)={vdd*mode} v(xdut.xopen.modeb)={vdd*(1-mode)}
.nodeset v(xdut.xopen.l0)={mode*0.0446 + (1-mode)*0.062} v(xdut.xopen.l1)={mode*0.0446 + (1-mode)*0.062}
.nodeset v(xdut.xopen.l2)={mode*0.0446 + (1-mode)*0.062} v(xdut.xopen.l3)={mode*0.0446 + (1-mode)*0.062}
.nodeset v(xdut.xopen.l4)={mode*0.0445 + (1-mode)*0.061}
