#!/usr/bin/env python3
# Behavioural model speed

import time

import numpy as np

from giaprimlib.behavioural.loop import Loop, simulate

CYCLES = 65536


def timed(loop, batch, label):
    start = time.process_time()
    simulate(loop, CYCLES, amplitude=0.708, tone_bin=2, record=1024, start=np.zeros((batch, 2)))
    seconds = time.process_time() - start
    print(f"{label}: {CYCLES} cycles, batch of {batch}, {seconds:.2f} s of CPU time")
    return seconds


def main():
    unity = 2 * np.pi * 5e6 / 2.56e6
    ideal = Loop(k1=0.28, k2=0.32, dac2=0.135, g=1.9e-3)
    real = Loop(k1=0.28, k2=0.32, dac2=0.135, g=1.9e-3, gain1=3162.0, unity1=unity, gain2=1000.0, unity2=unity,
                delay=0.018)
    timed(ideal, 1, "ideal OTAs")
    timed(real, 1, "single-pole OTAs and decision delay")
    timed(real, 10, "single-pole OTAs and decision delay")


if __name__ == "__main__":
    main()
