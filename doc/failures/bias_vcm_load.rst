vcm pin moved under its rated load
==================================

The port table allows 0 to 20 pF and up to 10 uA either way on the ``vcm``
pin, and the same net is the reference of every gain cell's CMFB, the servo's
midpoint and clamps and the offset loop's common-mode sense. The first
``vcm`` buffer was a single-stage OTA with about 3.7 kohm of closed-loop
output resistance. The ``vcm_load`` testbench (``signoff sim`` at each
corner, schematic with the extracted generator core, ``x = 1``, 20 pF on the
pin) gave the figures below with the ``bias`` block of commit 6a3e392. The shift is the move of the
pin between 10 uA sourced and 10 uA sunk, against a limit of 10 mV.

=========  ========  ==========  ========  ========
Corner     Open      Sourcing    Sinking   Shift
=========  ========  ==========  ========  ========
tt         1.2468 V  1.2103 V    1.2834 V  73.1 mV
ss_cold    1.2370 V  1.1921 V    1.2801 V  87.9 mV
ss_hot     1.2451 V  1.2025 V    1.2874 V  85.0 mV
ff_hot     1.2539 V  1.2226 V    1.2854 V  62.9 mV
=========  ========  ==========  ========  ========

The ff_cold run gave 62.5 mV, but one of its operating points converged only
by the transient fallback, so it is not listed. With 10 uA drawn from the pin
the lowest tail V_DS of the gain cells fell by 31 mV at tt (``headroom``
testbench, 0.264 V against 0.295 V open). A pin 43 mV high at ss, -40 C and
1.62 V takes the same amount from the headroom of the cell loads.

Cause
-----

A single-stage OTA delivers its output current from the mirror, so its output
resistance is the mirror's and the pair's drain resistance divided by a loop
gain of about 30. The divider feed that balanced the pair at rest did nothing
for a load.

Fix
---

The buffer has two stages. The first is the NMOS pair on ``vref`` and
``fb`` with the mirror diode now on the ``fb`` side, and the second is a PMOS
common-source device (MB6, w=136 l=1) over an NMOS sink of eight vbn units
(MB7, w=32 l=1, 86 uA at tt). MB6 runs at the mirror's current density, so
the first stage output rests on the diode voltage. The tail is one vbn unit
(9.3 uA at tt), so the pair's gm stays near 0.1 mS and a 5 pF Miller
capacitor (MIM, w=50 l=50) with a 1.6 kohm nulling resistor holds the margin
with 20 pF on the pin. The output capacitor and the divider feed were
removed. The bias block draws 56 uA more at tt.

The loop testbench cuts the buffer at the gate of MB2 on ``fb``, with the
Miller loop closed. A cut at the gate of MB6 alone leaves the path from
``vcm`` through the divider and the pair back to ``vcm`` through the Miller
capacitor closed, and that path is positive feedback, so the open loop there
has a right-half-plane pole. The Miller loop is therefore cut at MB6 with the
gate of MB2 held on a DC-only copy of ``fb``.

The figures after the fix are listed below at commit 0d3d209 (``vcm_load``
and ``vcm_loop`` testbenches, ``signoff sim`` at each corner, schematic with
the extracted generator core). The margins are the lowest over 0 and 20 pF,
open, sinking and sourcing 10 uA.

=========  ========  ========  ==========  ==========
Corner     Open      Shift     Buffer      Miller
                               margin      margin
=========  ========  ========  ==========  ==========
tt         1.2498 V  0.22 mV   69.0 deg    67.5 deg
ss_cold    1.2490 V  1.13 mV   73.5 deg    67.2 deg
ss_hot     1.2496 V  0.45 mV   72.0 deg    67.5 deg
ff_cold    1.2498 V  0.15 mV   66.6 deg    67.9 deg
ff_hot     1.2498 V  0.17 mV   65.0 deg    68.6 deg
=========  ========  ========  ==========  ==========

The buffer crosses over at 1.8 to 3.2 MHz with 20 pF on the pin. The supply
current is 1.786 mA at tt against 1.729 mA before (``idle`` testbench). The
first operating point of the ``headroom`` testbench at ``x = 0`` with 10 uA
fed into the pin fails gmin and source stepping at ff, -40 C, with the old
buffer and the new one alike, and falls back to a transient.
