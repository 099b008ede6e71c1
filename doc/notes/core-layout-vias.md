# Core layout failed first metal rules at its vias

The first drawn core gave 2,549 Magic DRC errors of three kinds. Each was fixed in the layout script, and the core now passes the kit's KLayout deck and Magic's full rules with no error.

Most were via.5a, first metal overlapping via1 by less than 0.03 um in one direction past the 0.055 um border. The script had put the via that takes each terminal to its second-metal strap flush with the end of the contact column. On a MOS stripe and a resistor head, the kit's generator draws first metal 0.06 um past the last contact, so the via passed there. On the left side of a resistor array's guard ring, first metal ends flush with the contacts, so the via overhung it. The body via now sits 0.06 um below the top of the ring's contact column, and every via gets a first-metal patch that runs 0.03 um past it along its stripe.

Eighteen were met1.6, first metal under its 0.083 um2 minimum area. They sat on the upper gate contacts of the 0.15 um devices (M13 to M16), where the generator's own poly contact carries only 0.067 um2 of first metal. The script taps every gate from below only, so the devices are now drawn with `topc 0` and have no upper contact.

Three were met3.6, a track that served a single pin and fell under the 0.24 um2 minimum area of third metal. A track is now at least 0.8 um long.

If you change the generator's options, run `make layout` and read the `magic drc errors` line that the script prints before you run the sign-off.
