import importlib
import sys

BENCHES = {"jtf": "model.bench", "jitter": "model.jitter", "ramp": "model.ramp"}


def main(argv):
    name = "jtf"
    if argv and argv[0] in BENCHES:
        name, argv = argv[0], argv[1:]
    try:
        module = importlib.import_module(BENCHES[name])
    except ModuleNotFoundError as error:
        print(f"model bench {name} is not available: {error}", file=sys.stderr)
        return 1
    return module.main(argv)


sys.exit(main(sys.argv[1:]))
