# Ring loses its swing at the heavy bands

Early versions of the ring stopped slowing down once the band load passed a certain size. Adding load then only shrank the swing of fb and n2 (fb moved between 0.27 and 0.41 V at band 7 in one run), and the frequency stayed put, so the fast corner could not reach down to 3.0 GHz at its slowest band.

Three changes each produced it in scratch runs of the free-running ring with the real bias and DAC: starving devices stacked two in series, inverter devices stacked two in series, and a mux of wide single devices. The stacks leave the starved stage too little headroom at 0.7 V, so its current falls well before the node reaches a rail. With a wide mux the ring settles into a small-swing oscillation around the mux threshold, and one variant (24-fin data devices under 4-fin selects) oscillated with a 30 mV swing. Extra capacitance or Miller capacitance on fb did not cause it, so the mux gain is the likely cause.

The fix keeps single starving and inverter devices and builds each mux data device from three 28-fin devices in series. With two 42-fin devices in series, after the ring was scaled up three times for noise, band 7 stopped at 2.16 GHz at typical however large its load. With three in series and 30 fF of band load a node it reached 1.50 GHz with n2 swinging from 0.05 to 0.60 V. The long gate lowers the mux gain, and its area serves the matching of the two mux paths. The slower mux costs speed at band 0, which still reaches 5.6 GHz at the slow corner.
