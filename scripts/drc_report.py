import sys

import klayout.rdb as rdb

if len(sys.argv) != 2:
    sys.exit("usage: drc_report.py REPORT.lyrdb")
database = rdb.ReportDatabase("drc")
try:
    database.load(sys.argv[1])
except Exception as error:
    sys.exit(f"drc_report: cannot read {sys.argv[1]}: {error}")

total = 0
for category in database.each_category():
    count = category.num_items()
    if count == 0:
        continue
    total += count
    places = []
    for item in database.each_item_per_category(category.rdb_id()):
        for value in item.each_value():
            places.append(value.to_s()[:90])
            break
        if len(places) == 3:
            break
    print(f"{category.name()}: {count}")
    for place in places:
        print(f"    {place}")
print(f"DRC errors: {total}")
sys.exit(1 if total else 0)
