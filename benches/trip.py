"""Detector trip bench: rising trip and falling release amplitudes, one sample."""

from . import detector


def main():
    trip, release = detector.measure()
    print("trip_mv = %.4g" % trip)
    print("release_mv = %.4g" % release)


if __name__ == "__main__":
    main()
