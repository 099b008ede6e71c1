# Co-simulation library had no name

The first build of the d_cosim library wrote a file called `.so`. The vlnggen script names its library after the first argument that ends in `.v`, and the sources end in `.sv`. The Makefile now copies the sources into build/cosim with a `.v` ending before it calls vlnggen, which yields `iref_sar_cosim.so`.

A comment that begins with the word "Verilator" is read by Verilator as a pragma and stops the build. The wrapper's comment was reworded.
