import sys

from measure.channel import Channel, Point
from measure.data import read_columns
from measure.signal import running_period_mean, settling_time
from trim.codes import HIGH_CURRENT, TARGET_GAIN, TARGET_INTERCEPT
from trim.transfer import corner, trim_channel

ENABLE_TIME = 20e-6
TOLERANCE = 0.005

# the record runs 0.2 ms past the 1 ms row, so a wake-up near the limit still has a settled final value
RECORD = 1.2e-3

# a clipped or wrong final level must fail, because a flat clipped output settles early
FINAL_WINDOW = 0.05
EXPECTED_FINAL = TARGET_INTERCEPT + TARGET_GAIN * HIGH_CURRENT


def main():
    channel = Channel(cdl=40e-9)
    trim, _ = trim_channel(channel)
    supply, temperature = corner()

    # EN is low through the operating point, so the floated cell relaxes to zero
    enable = f"ven en_source 0 pwl(0 0 {ENABLE_TIME:g} 0 {ENABLE_TIME + 2e-9:g} {{vdd}})"
    point = Point("wakeup", HIGH_CURRENT, trim.gain_code, trim.offset_code,
                  ENABLE_TIME + RECORD, EXPECTED_FINAL)
    path, = channel.run([point], supply, temperature, enable=enable)

    columns = read_columns(path, 3)
    ends, means = running_period_mean(columns[:, 0], columns[:, 1])
    final = means[-1]
    print(f"final period-mean VOUT {final:.4f} V with codes {trim.gain_code} and {trim.offset_code}")
    if abs(final - EXPECTED_FINAL) > FINAL_WINDOW:
        print(f"error: final VOUT {final:.4f} V is not within {FINAL_WINDOW:g} V of "
              f"{EXPECTED_FINAL:g} V", file=sys.stderr)
        sys.exit(1)
    wake = settling_time(ends, means, final, TOLERANCE, start=ENABLE_TIME)
    print(f"wake_us = {wake * 1e6:.2f}")


if __name__ == "__main__":
    main()
