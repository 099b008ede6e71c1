# D8 in standby

D8 floated in standby. Held at VDD like D7, it puts M8C (lvt, W/L of 80, its gate G also held at VDD) between VDD and node A, which the standby holds low, and its subthreshold current raised the standby supply current to 252 nA at ff_hot and 224 nA at ff_highR_hot against the 200 nA limit. D8 is held at VSS instead by an NMOS of 0.42/2 on STBY, so M8C carries no current, and M8, whose gate D7 sits at VDD, leaks only through its W/L of 2.
