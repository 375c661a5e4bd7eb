# Known-answer head

The hand-written part.
