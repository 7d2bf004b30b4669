Block floorplanner
==================

Every block is placed by one floorplanner, ``giaprimlib/blocks/floorplan.py``, and drawn from its plan by ``giaprimlib/blocks/block.py``. The floorplanner knows rectangles, pins and nets only. It names no kit and no block, and the kit's rules reach it as a table of distances that the drawer takes from the kit.

Arrangement
-----------

A block is one vertical channel of trunks, one trunk a net, with the block's instances (parts) on both sides of it and one substrate guard ring around everything. Each side holds shelves, each shelf holds columns running outward from the channel, and each column holds a stack of parts. A column rests on whatever is already placed near it, so a short part leaves room above it for the next shelf.

MOS rows stay on the left of the channel in the order that the block gives (by shelf, then column, then place in the column). A row in the innermost column of its shelf runs each rail straight along its own track to its trunk, as the rows of the first OTAs did. Arrays and any other row go wherever the search puts them, in any of the drawings that the block offers (a block may offer turned drawings or other shapes of a primitive).

Routing
-------

Any pin that cannot run straight in turns onto a branch, a horizontal line one metal above the trunk metal, which runs to its trunk over the parts between the pin and the channel.

.. list-table::
   :header-rows: 1

   * - Kit
     - Rails
     - Trunks and legs
     - Branches
   * - SKY130
     - met1
     - met2
     - met3
   * - SG13G2
     - Metal2
     - Metal3
     - Metal4

Rows and resistor arrays hold no trunk or branch metal, so a pin of such a part drops a trunk-metal leg inside its own part to its branch, and branches may pass over the part. Each half of a part keeps its own branches, so a leg never runs past the middle. A cap array is opaque. Its outer join line on the edge that faces the channel leaves it sideways, and its other join lines run on along their own layers into a band of slots above or below the array, which the floorplanner reserves. Every branch of the block has a height of its own, at least one slot pitch from every other. No branch crosses an opaque part or its bands, and no branch of another part crosses a matched row (a row that carries the layout check's mark, such as the OTA's input pair).

Trunks share a track where their spans keep apart. Each port's trunk runs to the nearer edge of the ring and is the port's pin, so that a level above can reach it, and the ring's net (VSS) runs down to the ring's bottom side, where it is joined to it.

Rules
-----

The drawer builds the distances from the kit's metal and cut rules, and the spacings between parts from the kit's own rule values:

.. list-table::
   :header-rows: 1

   * - Distance
     - SKY130
     - SG13G2
     - Where it comes from
   * - between parts
     - 0.60 um
     - 0.60 um
     - two resistor arrays side by side keep urpm.2 (0.84 um) on SKY130, their markers lying about 0.22 um inside their outlines
   * - between two n-wells on one net
     - 1.27 um
     - 0.62 um
     - nwell.2a, NW.b
   * - between two n-wells on different nets
     - 1.27 um
     - 1.80 um
     - nwell.2a, NW.b1
   * - parts to the ring
     - 0.51 um
     - 0.34 um
     - the ring's implant reaches inward, so psdm.1 plus nsd.5a, and pSD.b plus pSD.c1
   * - trunk pitch
     - 0.49 um
     - 0.53 um
     - the trunk's width and space, with the via pad where the trunk does not cover its cut (SKY130)
   * - slot pitch
     - 0.79 um
     - 0.62 um
     - two branch-metal via pads and their space

Search
------

The floorplanner anneals from fixed seeds for a fixed number of steps (eight runs of 3,000), half of the runs starting from the other parts strewn at random, and keeps the arrangement whose ring encloses the least area. Parts other than rows are sorted by area and name before the search, so the order in which a block lists them does not matter. An OTA takes about 4.5 s. The result is checked against the rules by a separate function, ``violations``, which reads only the placements, links and trunks (parts apart and inside the ring, nothing between a straight row and the channel, branches apart and clear of opaque and matched parts, legs of one part apart, trunks on one track apart), and a plan that breaks a rule is an error.

Utilization
-----------

A block's utilization is the area of its placed instances over the area inside its ring. Each instance's outline is drawn on the kit's boundary layer (235/4 on SKY130, 189/0 on SG13G2), so the layout check (``python -m giaprimlib.verify.check``) reads the figure back from the flat GDS. The check fails a block under its floor (0.6 for the OTAs), and fails an outline that is not exactly the extent of the shapes inside it. The figure of every block is in ``build/KIT/report/layout.md``.

The utilization counts each instance whole, its own ring, dummies and taps included, so it measures how tightly the instances are packed and not how much of the area holds devices. Every trunk, branch, slot band and gap counts as unused.

Limits
------

* Branches come from one side of a part toward the channel, and every branch of a block needs a height of its own, so a part of many pins needs height for them: a transparent part takes its branches in its own half, at least one slot pitch apart.
* Rows do not go right of the channel. A block of many small rows, such as the comparator, fills only one side with rows, and its utilization must be shown before it is drawn.
* The two halves of a differential pair are not routed as mirrors, so their nets carry different wiring. The extracted OTAs read XA over XB of 1.07 to 1.21 and OUTP over OUTN of 1.08 to 1.26, against 1.13 to 1.30 and 1.20 to 1.53 at a613fd2 (``signoff extract`` on both layouts at the commit that placed the OTAs with the floorplanner, the sum of every parasitic capacitor on the net).
* Branches over parts add coupling capacitors to the extracted netlist (199, 137, 371 and 365 in the four OTAs against 152, 107, 305 and 303 at a613fd2), and every one costs simulation time (Two-stage OTA, section Area, device count and simulation cost).
