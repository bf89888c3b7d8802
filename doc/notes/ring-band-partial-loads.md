# Half-on switch networks in the band bank

Load k of the band bank is on when the band is k or more, decoded by series and parallel nmos from the plate to vss. In states where only part of a series network conducts, the plate sees the inner node of the network, and with series devices of twice the present width relative to the load that node carried about 1.3 fF against loads of 1 to 3 fF. At band 4 the networks of loads 5, 6 and 7 all become half-on at once, so the step from band 3 to band 4 was far larger than the others, and fitting the steps needed a negative capacitor. Putting band2 at the vss end instead moved the half-on loads into bands 1 to 3 and made band 3 slower than band 4.

The series devices are now 12 fins (18 for the largest load), with band2 next to the load, so the half-on loads fall only in bands 4 to 6, just before the loads switch on fully. The capacitors were then fitted from scratch runs of the free-running ring at typical, two rounds at the final sizes. Band 3 to band 4 is still the largest step at code 0, which the overlap absorbs.
