* every SPICE scale suffix in both cases, written for the node_caps test
* Each net has one capacitor to the ground rail. The element letter and the rail's name change case.
.subckt suffixes VSS
C0 atto VSS 2a
c1 atto_upper vss 2A
C2 femto VSS 2f
c3 femto_upper VSS 2F
C4 femto_unit Vss 2fF
c5 femto_word VSS 2farad
C6 pico VSS 2p
c7 pico_upper vss 3pF
C8 nano VSS 2n
c9 nano_upper VSS 2N
C10 micro vss 2u
c11 micro_upper VSS 2U
C12 milli VSS 2m
c13 milli_upper VSS 2M
C14 milli_unit VSS 2mF
c15 mega VSS 2meg
C16 mega_upper vss 2MEG
c17 mega_mixed VSS 2MegF
C18 mil VSS 2mil
c19 mil_upper VSS 2MIL
C20 kilo VSS 2k
c21 kilo_upper VSS 2K
C22 giga VSS 2g
c23 giga_upper VSS 2G
C24 tera VSS 2t
c25 tera_upper VSS 2T
C26 farads VSS 2
c27 exponent VSS 2.5e-15
C28 exponent_femto VSS 2e3f
c29 fraction VSS .5f
.ends suffixes
