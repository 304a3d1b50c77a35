* bench clock driver: two sg13_hv inverters behind the 50 ohm source of the deck

.subckt driver IN OUT VDDD VSS
* first stage, minimum length, pmos twice the nmos for a mid-supply threshold
xp1 mid IN VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1
xn1 mid IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* second stage, twice the first, so the pfd input sees a driven gate edge
xp2 OUT mid VDDD VDDD sg13_hv_pmos w=8u l=0.45u ng=2
xn2 OUT mid VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
.ends driver
