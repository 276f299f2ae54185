class MeasureError(ValueError):
    """A waveform or a set of figures that cannot give a valid measurement."""


def run_script(main):
    """Run a script's main, and exit 1 with the reason when a measurement or a file fails."""
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}")
        raise SystemExit(1) from None
