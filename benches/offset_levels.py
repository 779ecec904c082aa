from benches.offset import deck, levels_sequence, levels_summary, run


def main():
    run("offset_levels", deck, levels_sequence, levels_summary)


if __name__ == "__main__":
    main()
