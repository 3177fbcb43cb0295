# ----------------------------------------------------------------------------
# drc_item.py: one drc item of a signoff report, checked
# ----------------------------------------------------------------------------
import json
import sys


def main(argv):
    if len(argv) != 4:
        print("usage: drc_item.py REPORT ITEM STATUS")
        return 2
    path, item, status = argv[1], argv[2], argv[3]
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["drc"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print("drc_item: cannot read the drc items of %s: %s" % (path, error))
        return 1
    found = [entry for entry in items if entry.get("name") == item]
    if not found:
        print("drc_item: no drc item %s in %s" % (item, path))
        return 1
    if found[0].get("status") != status:
        print("drc_item: %s is %s, expected %s" % (item, found[0].get("status"), status))
        return 1
    print("drc_item: %s is %s" % (item, status))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
