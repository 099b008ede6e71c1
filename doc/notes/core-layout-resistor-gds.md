# Resistors lost from the core's GDS

The first run of the explicit core script failed LVS with every resistor extracted as res_generic_po. Running Magic's full DRC check before `gds write` dropped the resistor marker layer (RPM, 86/20) from the GDS, although the output style still read gdsii. The core script writes the GDS before it runs the DRC check. The comparator's script checks first, which is harmless only while it has no resistor.
