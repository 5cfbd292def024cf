Layout of the chopped core
==========================

The chopper and the OTA are drawn by ``layout/core.py``, a klayout.db script that places the kit's
nmosHV and pmosHV PCells and draws the ties, guard rings and routes itself. ``make layout`` writes
``build/gds/chopper.gds`` and ``build/gds/ota.gds``, and ``make test`` runs it before signoff. The GDS
is not committed.

.. image:: core.png

``doc/core.png`` is generated from the two GDS files by ``layout/render.py``, run with ``$PYTHON_EXE``
after ``make layout``. The OTA is on the left and the chopper on the right, at the same scale. NWell is
light blue, active green, poly red, Metal1 blue, Metal2 yellow and Metal3 purple.

How a cell is built
-------------------

The schematic is the source of the sizes. The script reads every device of ``ip/chopper.spice`` and
``ip/ota.spice`` and takes its finger width as the schematic width over the number of fingers that the
layout gives it. It stops if a device is not placed, if a width does not split into its fingers on the
10 nm grid, or if the schematic holds anything but a MOS. A resize that keeps the finger count needs no
edit.

- A row lists its fingers from left to right (``xpair_a*2``). Fingers that share diffusions form one
  PCell, and the script orients each finger so that neighbours share a net. ``~`` is a dummy finger on
  the outer net of its PCell, and ``|`` starts a new PCell.
- The gates of neighbouring fingers on the same net are joined by a poly bar above the active area,
  with one contact.
- Every diffusion strip and gate contact rises in Metal1 to its net's Metal2 track in the channel above
  the row. Each row has its own channel, so no Metal1 of two rows meets.
- Each row lists its channel's tracks from the bottom up. The script stops if a net of the row has no
  track, or if a track names a net that the row does not have.
- A net that leaves its row runs on a vertical Metal3 spine. A spine takes a via on every track of its
  net that reaches it and a via stack on every tie of its net that it crosses.
- Ports are labelled on their spines (Metal3 pin) with the schematic's names.
- The whole cell is under ThickGateOx, since every device is a 3.3 V device.

Floorplan
---------

The OTA has three regions. The NMOS region is at the bottom, the input pair top left, the PMOS of the
folded cascode top right, and a bus of 35 spines runs between the two wells and down over the NMOS
region.

.. list-table::
   :header-rows: 1

   * - Region
     - Ring and well
     - Rows, bottom to top
     - Size (um)
   * - Input pair
     - NWell and ntap ring on ``tail``, tie bar between the rows
     - pair row 1, pair row 2
     - 56.1 x 62.7
   * - PMOS
     - NWell and ntap ring on VDD
     - latch, delays, load switches and cascode-bias diode; cascodes, class-AB replica, load and bias
       mirror; tie bar; tail
     - 62.8 x 74.7
   * - NMOS
     - ptap ring on VSS, tie bars between the sink rows
     - sinks row 1; sinks row 2; bias mirror, delays, cascodes, replica, demodulator and latch
     - 151.0 x 80.3

The chopper is a column of five NMOS rows in one ptap ring (VCM dummies, VCM switches, WE switches, WE
dummies, phase inverters) with the inverters' PMOS row in its own ntap ring above.

Matching
--------

- **Input pair.** 20 fingers of 25 um by 2 um for each device, in units of two fingers around a shared
  drain. Row 1 reads A B B A A B B A A B and row 2 the mirror image, so both devices have their centroid
  at the centre of the array. Each row ends in a dummy finger tied to ``tail``.
- **Folding sinks.** 8 fingers of 19.25 um by 14 um each, A B B A over B A A B, with VSS dummies.
- **PMOS load.** 4 fingers of 10 um by 2 um each, A B B A, with VDD dummies. The tail has VDD dummies.
- **Chopper.** The chopper is a mirror image about the WE/VCM axis: the ca switches are on the left, the
  cb switches on the right, and each phase line has one spine on each side. Tracks of ca and cb share a
  height in each channel.
- **Channel order.** The pair's channels and the bus are ordered fold_a, ga, tail, gb, fold_b, and the
  sink channels fold_a, VSS, ibn, fold_b, so both gates and both folding nodes have the same neighbours.
- **Clock tracks.** In the three OTA channels that carry the phase latch, its delays or its controls,
  the signal tracks are at the bottom and the clock and control tracks above a VDD or VSS track. The
  signal pairs are ordered src_a, fold_a, casn, fold_b, src_b in the NMOS channel, load_1, top_a, casp,
  top_b, load_2 in the latch's channel and top_a, load_1, load_gate, load_2, top_b in the PMOS cascode
  channel, so each half has the same neighbours. The offset with a clock gap fell with this order (Design
  failures, Chopper and bias).

Wiring capacitance of the extracted netlists of ``signoff run signoff/core.toml`` on commit f08a82b,
summed over every other net (1.99 pF in the OTA and 51.7 fF in the chopper in all):

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
     - Notes
   * - ca, cb
     - 2.64, 2.64
     - PH1 to ca equals PH2 to cb (0.76 fF)
   * - ga, gb
     - 191.0, 192.3
     - 143 fF of each is to tail (the pair's own well); 47 fF each to its own folding node, under 1 fF to
       the other
   * - fold_a, fold_b
     - 147.8, 133.4
     - low-impedance folding nodes, left uneven by the bus below the pair

Guard rings and ties
--------------------

Every region has its own ring, 0.5 um wide, with one row of contacts: the pair's ntap ring is tied to
``tail``, the PMOS ring to VDD and the NMOS rings of both cells to VSS. Tie bars between rows keep every
device within the 20 um of the kit's latch-up rules. The chopper's switches sit in their own ptap ring,
apart from the PMOS of the phase inverters.

Checks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Size (um)
     - DRC
     - LVS
   * - chopper
     - 563.74
     - 15.69 x 35.93
     - 0 errors
     - match
   * - ota
     - 25563
     - 155.18 x 164.73
     - 0 errors
     - match

The core takes 0.026 mm2. DRC (the kit's KLayout deck, one thread), LVS (Magic and netgen) and
extraction are from ``signoff run signoff/core.toml`` on commit f08a82b. In the same run the planted
layout fault ``tests/faults/pair_drain_crossed.patch``, which wires the drain of two xpair_a fingers to
fold_b, was caught by LVS of the OTA.

Both core benches ran on the extracted netlists in that run, at the three corners of the specification:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - tt
     - ss
     - ff
   * - chopper_pump
     - current pumped into WE (nA)
     - +-0.3
     - 0.073
     - 0.039
     - 0.109
   * - ota_follower
     - phase margin, worse phase (deg)
     - min 50
     - 73.2
     - 73.2
     - 71.9

The run took 14.5 CPU minutes (9.1 minutes on two cores), of which the three chopper_pump runs took
4.3 to 5.1 minutes each. The follower's return ratio at 1 mHz is positive at every corner on the extracted OTA
(1.2e6 at tt, 6.8e5 at ff), so its loop is negative feedback down to DC.

Changing the schematic
----------------------

- A new device needs a token in a row, and each new net a track in that row's list. If the net leaves
  its row, it also needs a place in the bus.
- A new width that does not split into the row's finger count on the 10 nm grid stops the script with
  the device's name. Change its count in the row.
- A device with another width or length than its neighbours needs ``|`` before and after it.
