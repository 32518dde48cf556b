* CML output buffer
.subckt cml_outbuf inp inn outp outn vdd vss

* tail reference
* 0.3 mA from vdd, so the tail follows 1/R of rsil and the swing I*R_L holds over sheet spread
xrref vdd bias vss rsil w=0.5u l=500u
* diode at 0.3 mA a unit, Vbe 0.83 V and fT 198 GHz
xqref bias bias eref vss npn13G2 Nx=1
* 0.4 V of degeneration, so the resistor ratios set the mirror ratios
xreref eref vss vss rsil w=1u l=190u

* input followers
* The followers and the pair are unit Nx=1 devices in parallel. The kit gives every npn13G2 instance
* the same 10 % area sigma whatever its Nx, and unit devices average it as an interleaved layout would.
* three units at 0.16 mA each, fT 130 GHz and beta 795, a light load on the ring
xqfp1 vdd inp basep vss npn13G2 Nx=1
xqfp2 vdd inp basep vss npn13G2 Nx=1
xqfp3 vdd inp basep vss npn13G2 Nx=1
xqfn1 vdd inn basen vss npn13G2 Nx=1
xqfn2 vdd inn basen vss npn13G2 Nx=1
xqfn3 vdd inn basen vss npn13G2 Nx=1
xqsp basep bias esinkp vss npn13G2 Nx=1
xqsn basen bias esinkn vss npn13G2 Nx=1
* 800 ohm for 0.48 mA
xresp esinkp vss vss rsil w=1u l=114u
xresn esinkn vss vss rsil w=1u l=114u

* switching pair
* four units at 0.88 mA each, fT 290 GHz and well under ikf
xqp1 outn basep tail vss npn13G2 Nx=1
xqp2 outn basep tail vss npn13G2 Nx=1
xqp3 outn basep tail vss npn13G2 Nx=1
xqp4 outn basep tail vss npn13G2 Nx=1
xqn1 outp basen tail vss npn13G2 Nx=1
xqn2 outp basen tail vss npn13G2 Nx=1
xqn3 outp basen tail vss npn13G2 Nx=1
xqn4 outp basen tail vss npn13G2 Nx=1
xqtail tail bias etail vss npn13G2 Nx=3
* 98 ohm for 3.5 mA. The tail runs at four times the reference density, and its 57 mV higher Vbe is taken out of this value.
xretail etail vss vss rsil w=2u l=27u

* loads
* 120 ohm for 0.41 V swing and 26 ps into 200 fF, 2 um wide for 3.5 mA
xrlp vdd outp vss rsil w=2u l=33u
xrln vdd outn vss rsil w=2u l=33u

* wire estimates
* 10 um from the pins to the follower bases
cwire_inp inp vss 3f
cwire_inn inn vss 3f
* 20 um follower to pair
cwire_basep basep vss 4f
cwire_basen basen vss 4f
* 30 um collector to output pin
cwire_outp outp vss 5f
cwire_outn outn vss 5f
* 15 um pair emitters to tail
cwire_tail tail vss 3.5f
* 50 um bias line to three mirrors
cwire_bias bias vss 7f

.ends
