* ref_driver: the clock tree's last buffer
* A bench's reference source, not part of the IP: the buffer at the end of the chip's reference
* tree that drives BEGLO's ref pin, on the deck's own supply (its current is not the IP's power).
.subckt ref_driver vdd vss in out
* first stage: restores the PWL's polarity
NT11 t1 in vdd vdd pmos_lvt nfin=1 l=20n
NT12 t1 in vss vss nmos_lvt nfin=1 l=20n
* last stage: one fin each, so that into the ref pin's 1 fF of route and refbuf's 4 fins the edges
* are 23 ps (fall) and 29 ps (rise) 10-90 % at tt, a clock tree's 20..30 ps, through the driver's
* own output resistance
NT21 out t1 vdd vdd pmos_lvt nfin=1 l=20n
NT22 out t1 vss vss nmos_lvt nfin=1 l=20n
.ends ref_driver
