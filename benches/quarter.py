"""Quarter-scale DC input on the whole modulator at one corner, as the mean bench runs it."""

from common import command_deck, run_ngspice
import mean


def main():
    log = run_ngspice(command_deck("mean.sp"), "quarter")
    mean.main(300e-6, log)


if __name__ == "__main__":
    main()
