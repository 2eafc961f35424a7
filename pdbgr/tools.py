"""Tool check"""

import shutil
import sys


def missing(tools, path=None):
    return [tool for tool in tools if shutil.which(tool, path=path) is None]


def main(argv=None):
    tools = sys.argv[1:] if argv is None else argv
    if not tools:
        print("tools: no tool named to look for", file=sys.stderr)
        return 2
    absent = missing(tools)
    if absent:
        for tool in absent:
            print(f"tools: {tool} is not on PATH; this project needs it", file=sys.stderr)
        return 1
    print(f"tools: found {' '.join(tools)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
