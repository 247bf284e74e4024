def budget_totals(rows):
    """Total of the current budget's branches at each of its corners."""
    totals = {}
    for row in rows:
        totals[row["corner"]] = totals.get(row["corner"], 0.0) + row["current_a"]
    return totals
