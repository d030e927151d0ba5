// Title line alone
