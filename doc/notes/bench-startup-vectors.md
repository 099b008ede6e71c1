# Start-up bench vectors

When the start-up bench was split into a short window and a slow ramp, its table of start times was made with `vector(5)`, which ngspice fills with 0 to 4 rather than zeros. Cases 2 and 3, whose start is time zero, then had one and two seconds subtracted and read a settling time of zero. The tables are made as `vector(5) * 0`.
