from phase_adc.lag import measure_lag
from phase_adc.ngspice import work_folder


def main():
    figures = measure_lag(work_folder())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
