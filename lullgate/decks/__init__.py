"""QA decks"""
