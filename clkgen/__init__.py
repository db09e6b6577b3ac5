"""Clock and dead-time generator macro"""
